* Output gate and buffer: duty, power, asynchronous enable and disable, frequency jump

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/outbuf.sp

* SOURCES
Vdut vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vss vss 0 0

* RING STAND-INS
* Each DCO node is modelled as a 1-fin inverter with the load of the ring around it.
Vdrive_p drive_p 0 pwl(@DRIVE_P@)
Vdrive_n drive_n 0 pwl(@DRIVE_N@)
Rdrive_p drive_p in_p 2k
Rdrive_n drive_n in_n 2k
Cin_p in_p vss {4*cwire}
Cin_n in_n vss {4*cwire}
Nring_pn ck_p in_p vss vss nmos_lvt l=20n nfin=1
Nring_pp ck_p in_p vdd_bench vdd_bench pmos_lvt l=20n nfin=1
Nring_nn ck_n in_n vss vss nmos_lvt l=20n nfin=1
Nring_np ck_n in_n vdd_bench vdd_bench pmos_lvt l=20n nfin=1
Cring_p ck_p vss 2f
Cring_n ck_n vss 2f

* LOGIC OUTPUTS
Ven_drive en_drive 0 pwl(@ENABLE@)
Vclr_drive clr_drive 0 pwl(@CLEAR@)
Ren en_drive en 2k
Rclr clr_drive clr 2k
Cen en vss {4*cwire}
Cclr clr vss {4*cwire}

* DUT
Xdut ck_p ck_n en clr out vdd vss outbuf

* LOAD
Cload out vss 40f

* Start from zero under clr, which sets every storage node within the first clock cycles, so no operating point is needed.
.option method=trap itl4=100

.control
tran 1p @T_STOP@ uic
wrdata @TABLE@ v(out) v(ck_p) v(ck_n)

* MEASURES
meas tran supply_current avg i(vdut) from=@T_POWER_FROM@ to=@T_POWER_TO@
echo supply_current = $&supply_current
echo DECK DONE
.endc
.end
