* DCO tuning point, one band and fine code, ck_p and ck_n loaded by the divider and buffer

.include @HEADER@
.include @NETLIST@
.include @DCO@
.include @BIAS@
.option method=trap

* SOURCES
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
@CONTROLS@

* DUT
Xdco band0 band1 band2 band3 band4 band5 band6 band7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ ibias ck_p ck_n vdd 0 dco

* BIAS
* ibias comes from the bias block and carries the loop deck's wire load
Vbias_en bias_en_drive 0 @ENABLE@
Rbias_en bias_en_drive bias_en 2k
Xbias bias_en ibias vdd_bias 0 bias
Cibias ibias 0 {cwire}

* LOADS
* divider input on ck_p, buffer crossing stage on both sides, each into 0.5 fF
Ndivider_n divider ck_p 0 0 nmos_lvt l=20n nfin=2
Ndivider_p divider ck_p vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_pn buffer_p ck_p 0 0 nmos_lvt l=20n nfin=2
Nbuffer_pp buffer_p ck_p vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_nn buffer_n ck_n 0 0 nmos_lvt l=20n nfin=2
Nbuffer_np buffer_n ck_n vdd vdd pmos_lvt l=20n nfin=2
Cdivider divider 0 0.5f
Cbuffer_p buffer_p 0 0.5f
Cbuffer_n buffer_n 0 0.5f

* START
* the nodesets keep the operating point off gmin stepping, where BSIM-CMG reports a singular matrix
@NODESET@
@BIAS_START@
* the ring is held with one edge pending at stage 0 and the tail at its running level,
.ic v(xdco.ring0)=0 v(xdco.ring1)={vdd} v(xdco.ring2)=0 v(ck_p)={vdd}
+ v(xdco.ring4)={vdd} v(xdco.ring5)=0 v(xdco.ring6)={vdd} v(ck_n)=0 v(xdco.tail)=@TAIL@

* MEASURES
.control
tran @STEP@ @STOP@
meas tran rise_first when v(ck_p)=@HALF@ rise=@SKIP@
meas tran rise_last when v(ck_p)=@HALF@ rise=@LAST@
meas tran fall_last when v(ck_p)=@HALF@ fall=@LASTFALL@
meas tran supply_charge integ i(vdd) from=$&rise_first to=$&rise_last
meas tran tail_v avg v(xdco.tail) from=$&rise_first to=$&rise_last
@MEASURES@
let period = (rise_last - rise_first) / @CYCLES@
let frequency_ghz = 1e-9 / period
let duty_pct = 100 * (fall_last - rise_first) / period - 100 * (@CYCLES@ - 1)
let power_mw = -1e3 * @VDD@ * supply_charge / (rise_last - rise_first)
set numdgt=9
print frequency_ghz duty_pct power_mw tail_v
@PRINTS@
echo DECK DONE
.endc
.end
