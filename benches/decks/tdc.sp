* TDC conversions, linearity sweep in both edge orders, stopping-point sweep and power

.include $header
.include $netlist
.include $design

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* SOURCES
* Edges of 20 ps into 2 kOhm, then two kit gates as the driving logic would have.
Vref_src ref_src 0 PWL($ref_pwl)
Vfb_src fb_src 0 PWL($fb_pwl)
Vclear_src clear_src 0 PWL($clear_pwl)
Rref_src ref_src ref_r 2k
Rfb_src fb_src fb_r 2k
Rclear_src clear_src clear_r 2k
$drivers
Nclear_p1 bench_vdd clear_r clear_m bench_vdd pmos_lvt l=20n nfin=2
Nclear_n1 clear_m clear_r 0 0 nmos_lvt l=20n nfin=2
Nclear_p2 bench_vdd clear_m clear bench_vdd pmos_lvt l=20n nfin=2
Nclear_n2 clear clear_m 0 0 nmos_lvt l=20n nfin=2
Cref_r ref_r 0 {cwire}
Cfb_r fb_r 0 {cwire}
Cclear_r clear_r 0 {cwire}
Cref_m ref_m 0 {cwire}
Cfb_m fb_m 0 {cwire}
Cclear_m clear_m 0 {cwire}
Cref ref 0 {cwire}
Cfb fb 0 {cwire}
Cclear clear 0 {cwire}

* SLIP SOURCES
* Zero unless a run forces a count slip. Each pulls a short current out of one counter's clock
* node while the ring is held and then pushes as much in, so the clock rises from either level.
Islip7 xtdc.count_clock 0 PWL($slip7_pwl)
Islip3 xtdc.count3_clock 0 PWL($slip3_pwl)

* DUT
Xtdc ref fb clear count0 count1 count2 count3 count4
+ stage3_count0 stage3_count1 stage3_count2 stage3_count3 stage3_count4
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ early valid ready vdd 0 tdc

* LOADS
Cl_count0 count0 0 1f
Cl_count1 count1 0 1f
Cl_count2 count2 0 1f
Cl_count3 count3 0 1f
Cl_count4 count4 0 1f
Cl_stage3_count0 stage3_count0 0 1f
Cl_stage3_count1 stage3_count1 0 1f
Cl_stage3_count2 stage3_count2 0 1f
Cl_stage3_count3 stage3_count3 0 1f
Cl_stage3_count4 stage3_count4 0 1f
Cl_phase0 phase0 0 1f
Cl_phase1 phase1 0 1f
Cl_phase2 phase2 0 1f
Cl_phase3 phase3 0 1f
Cl_phase4 phase4 0 1f
Cl_phase5 phase5 0 1f
Cl_phase6 phase6 0 1f
Cl_phase7 phase7 0 1f
Cl_phase8 phase8 0 1f
Cl_phase9 phase9 0 1f
Cl_phase10 phase10 0 1f
Cl_phase11 phase11 0 1f
Cl_phase12 phase12 0 1f
Cl_phase13 phase13 0 1f
Cl_phase14 phase14 0 1f
Cl_phase15 phase15 0 1f
Cl_early early 0 1f
Cl_valid valid 0 1f
Cl_ready ready 0 1f

* START STATE
* Ring at position 0 and flags clear, so the run starts from a known word.
.ic $initial

.tran 1p $stop 0 $step uic

* MEASURES
.control
option method=trap $options
run
let word_check = (v(phase8) + 2*v(phase9) + 4*v(phase10) + 8*v(phase11) + 16*v(phase12) + 32*v(phase13) + 64*v(phase14) + 128*v(phase15)) / $vdd
wrdata $table v(ref) v(fb) v(clear) v(valid) v(ready) v(early) v(count0) v(count1) v(count2) v(count3) v(count4) v(stage3_count0) v(stage3_count1) v(stage3_count2) v(stage3_count3) v(stage3_count4) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) word_check i(Vdd) v(xtdc.s7p) v(xtdc.s7n) v(xtdc.s3p) v(xtdc.s3n)
meas tran supply_current avg i(Vdd) from=$power_from to=$power_to
echo DECK DONE
.endc
.end
