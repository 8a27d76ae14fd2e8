* ADPLL loop on transistors, started in lock with a phase error

.include $header
.include $netlist
.include $root/spice/dco.sp
.include $root/spice/divider.sp
.include $root/spice/tdc.sp
.include $root/spice/bias.sp
.include $root/spice/outbuf.sp
* The shunt of the options gives the floating nodes of the TSPC flops a DC path, so the operating point exists.
.option method=trap $options

* SUPPLIES
Vdco vdd_dco 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vout vdd_out 0 {vdd}
Vbench vdd_bench 0 {vdd}
$bleed

* REFERENCE
* The reference enters through the same gate pair that drives fb in the divider.
Vref ref_src 0 pwl($ref_pwl)
Rref ref_src ref_r 2k
Xref_gate ref_r vdd_bench vdd_bench ref_mid vdd_bench 0 div_nand3
Xref_drive ref_mid ref_pin vdd_bench 0 div_inv4
Cref_r ref_r 0 {cwire}
Cref_mid ref_mid 0 {cwire}
Cref_pin ref_pin 0 {cwire}

* BLOCKS
Xdco $band_nodes $fine_nodes ibias ck_p ck_n vdd_dco 0 dco
Xdiv ck_p p_sel0 p_sel1 s fb clk_dig vdd_div 0 divider
Xtdc ref_pin fb clk_dig $count_nodes $phase_nodes early valid ready vdd_tdc 0 tdc
Xbias bias_en ibias vdd_bias 0 bias
Xout ck_p ck_n gate_en gate_clr out vdd_out 0 outbuf
Csampler out 0 40f
Cibias ibias 0 {cwire}
Cfb fb 0 {cwire}
Cclk_dig clk_dig 0 {cwire}

$logic

* START
* Seeds of the operating point: ibias as the bench's way to it gives (0 V, where the disabled
* bias holds it, first) and the band drivers with every band pin low.
.nodeset $seeds
.ic $initial

* RUN
.control
save $saved
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $table $saved
echo DECK DONE
.endc
.end
