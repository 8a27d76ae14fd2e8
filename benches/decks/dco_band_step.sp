* DCO band step while running, band lines driven as the logic drives them, output gate open

.include @HEADER@
.include @NETLIST@
.include @DCO@
.include @BIAS@
.include @OUTBUF@
.option method=trap

* SOURCES
Vdd vdd 0 {vdd}
Vout vdd_out 0 {vdd}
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
* divider input on ck_p, and the output gate and buffer into the sampler
Ndivider_n divider ck_p 0 0 nmos_lvt l=20n nfin=2
Ndivider_p divider ck_p vdd vdd pmos_lvt l=20n nfin=2
Cdivider divider 0 0.5f
Xout ck_p ck_n en clr out vdd_out 0 outbuf
Cload out 0 40f

* GATE CONTROLS
Ven en_drive 0 {vdd}
Vclr clr_drive 0 0
Ren en_drive en 2k
Rclr clr_drive clr 2k
Cen en 0 {4*cwire}
Cclr clr 0 {4*cwire}

* START
@BIAS_START@
@NODESET@
* ring held with one edge pending, tail at its running level, gate already open
.ic v(xdco.ring0)=0 v(xdco.ring1)={vdd} v(xdco.ring2)=0 v(ck_p)={vdd}
+ v(xdco.ring4)={vdd} v(xdco.ring5)=0 v(xdco.ring6)={vdd} v(ck_n)=0 v(xdco.tail)=@TAIL@
.ic v(xout.xsample1.m)=0 v(xout.xsample1.mb)={vdd} v(xout.xsample1.s)={vdd} v(xout.sample1b)=0
.ic v(xout.xsample2.y)=0 v(xout.sample2)={vdd}
.ic v(xout.gate)={vdd} v(xout.xlatch.qb)=0

* RUN
.control
tran @STEP@ @STOP@
set wr_singlescale
wrdata @TABLE@ v(ck_p) v(out) @LINES@
echo DECK DONE
.endc
.end
