* Bias start-up and output current into the DCO load

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.sp

* SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven enable 0 pwl(0 0 @T_ENABLE@ 0 {@T_ENABLE@+20p} {vdd})
Ren enable en 2k
Cen en vss {4*cwire}

* DUT
Xbias en ibias vdd vss bias

* LOAD
* The DCO's own termination of the bias line, with its tail held near the running level
Vsense ibias load 0
Xload load tail vss dco_bias
Vtail tail vss 65m
Cload load vss {cwire}

* Gear with a 10 ps step ceiling. Trap rings on the load current, and longer steps stall on the start-up kick after the enable edge.
.option method=gear itl4=100

.control
* Start from zero, because the operating point of the disabled bias at -40 C can meet a singular matrix.
* The bias is off again long before the off current is read.
tran 10p @T_STOP@ uic
wrdata @TABLE@ i(vsense) i(vdd)

* MEASURES
meas tran off_current avg i(vsense) from=@T_OFF_FROM@ to=@T_ENABLE@
meas tran supply_current avg i(vdd) from=@T_FINAL_FROM@ to=@T_STOP@
echo off_current = $&off_current
echo supply_current = $&supply_current
echo DECK DONE
.endc
.end
