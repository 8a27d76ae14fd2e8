* Pulse-swallow divider, count, timing and power

.include {header}
.include {netlist}
.include {divider}
.option method=trap

* SUPPLIES
* The supplies ramp from zero with uic, because the dynamic nodes of the flops
* float at DC and the operating point does not converge at every corner.
Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})
Vbench vbench 0 PWL(0 0 {ramp} {{vdd}})

* CLOCK SOURCE
Vshape shape 0 PWL({clock})
Eclock source 0 shape 0 {{vdd}}
Xdrive1 source drive1 vbench 0 div_inv2
Xdrive2 drive1 clk vbench 0 div_inv2
Cclk clk 0 {{cwire}}

* CONTROLS
Vp0 p0_level 0 PWL({p_sel0})
Ep0 p0_source 0 p0_level 0 {{vdd}}
Rp0 p0_source p_sel0 2k
Vp1 p1_level 0 PWL({p_sel1})
Ep1 p1_source 0 p1_level 0 {{vdd}}
Rp1 p1_source p_sel1 2k
Vs s_level 0 PWL({s})
Es s_source 0 s_level 0 {{vdd}}
Rs s_source s 2k

* DUT
Xdiv clk p_sel0 p_sel1 s fb clk_dig vdd 0 divider

* LOADS
Cfb fb 0 1f
Xflag fb flag vbench 0 div_inv2
Cdig clk_dig 0 10f

* MEASURES
.meas tran supply_current avg i(Vdd) from={power_from} to={power_to}

.control
tran {step} {stop} 0 {step} uic
wrdata {wave} v(clk) v(fb) v(clk_dig)
echo DECK DONE
.endc
.end
