.subckt tdc ref fb clear count0 count1 count2 count3 count4
+ stage3_count0 stage3_count1 stage3_count2 stage3_count3 stage3_count4
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ early valid ready vdd vss

* INPUTS
* The reference is held back by about 14 LSB (tt), so the feedback edge comes first at lock.
Xref_in ref ref_1 vdd vss tdc_inv                       ; same input load as fb
Xref_delay1 ref_1 ref_2 vdd vss tdc_delay               ; four 150 nm cells, about 14 LSB at tt
Xref_delay2 ref_2 ref_3 vdd vss tdc_delay
Xref_delay3 ref_3 ref_4 vdd vss tdc_delay
Xref_delay4 ref_4 ref_5 vdd vss tdc_delay
Xref_out ref_5 ref_d vdd vss tdc_inv
Xfb_in fb fb_1 vdd vss tdc_inv                          ; matches the reference path but for the delay
Xfb_out fb_1 fb_d vdd vss tdc_inv
Cref_1 ref_1 vss {cwire}
Cref_2 ref_2 vss {cwire}
Cref_3 ref_3 vss {cwire}
Cref_4 ref_4 vss {cwire}
Cref_5 ref_5 vss {cwire}
Cref_d ref_d vss {cwire}
Cfb_1 fb_1 vss {cwire}
Cfb_d fb_d vss {cwire}

* CLEAR
* The delay cell keeps valid and ready steady for the logic that samples them on this edge.
Xclear_in clear clear_1 vdd vss tdc_inv
Xclear_hold clear_1 clear_2 vdd vss tdc_delay           ; about 35 ps of hold for the logic
Xclear_pulse clear_2 clear_b clear_late vdd vss tdc_pulse
Cclear_1 clear_1 vss {cwire}
Cclear_2 clear_2 vss {cwire}
Cclear_b clear_b vss {cwire}
Cclear_late clear_late vss {cwire}

* FLAGS
Xref_pulse ref_d ref_set_b ref_late vdd vss tdc_pulse
Xref_set ref_set_b ref_flag_b ref_flag vdd vss tdc_nand2
Xref_reset ref_flag clear_b ref_flag_b vdd vss tdc_nand2
Xfb_pulse fb_d fb_set_b fb_late vdd vss tdc_pulse
Xfb_set fb_set_b fb_flag_b fb_flag vdd vss tdc_nand2
Xfb_reset fb_flag clear_b fb_flag_b vdd vss tdc_nand2
Cref_set_b ref_set_b vss {cwire}
Cref_late ref_late vss {cwire}
Cref_flag ref_flag vss {cwire}
Cref_flag_b ref_flag_b vss {cwire}
Cfb_set_b fb_set_b vss {cwire}
Cfb_late fb_late vss {cwire}
Cfb_flag fb_flag vss {cwire}
Cfb_flag_b fb_flag_b vss {cwire}

* RING ENABLE
Xrun_xor ref_flag fb_flag ref_flag_b fb_flag_b run_x vdd vss tdc_aoi22
Xrun_xnor ref_flag fb_flag_b ref_flag_b fb_flag run_bx vdd vss tdc_aoi22
Xrun_pre run_x run_y vdd vss tdc_inv
Xrun_drv run_y run vdd vss tdc_driver                   ; sixteen 3-fin footers
Xrun_b_pre run_bx run_by vdd vss tdc_inv
Xrun_b_drv run_by run_b vdd vss tdc_driver              ; sixteen 3-fin headers
Crun_x run_x vss {cwire}
Crun_bx run_bx vss {cwire}
Crun_y run_y vss {cwire}
Crun_by run_by vss {cwire}
Crun run vss {cwire}
Crun_b run_b vss {cwire}

* RING
* Stage 0 takes the crossed outputs of stage 7, so eight inverting stages give sixteen phases.
Xstage0 s7n s7p s0p s0n run run_b vdd vss tdc_stage
Xstage1 s0p s0n s1p s1n run run_b vdd vss tdc_stage
Xstage2 s1p s1n s2p s2n run run_b vdd vss tdc_stage
Xstage3 s2p s2n s3p s3n run run_b vdd vss tdc_stage
Xstage4 s3p s3n s4p s4n run run_b vdd vss tdc_stage
Xstage5 s4p s4n s5p s5n run run_b vdd vss tdc_stage
Xstage6 s5p s5n s6p s6n run run_b vdd vss tdc_stage
Xstage7 s6p s6n s7p s7n run run_b vdd vss tdc_stage
Cs0p s0p vss {cwire}
Cs0n s0n vss {cwire}
Cs1p s1p vss {cwire}
Cs1n s1n vss {cwire}
Cs2p s2p vss {cwire}
Cs2n s2n vss {cwire}
Cs3p s3p vss {cwire}
Cs3n s3n vss {cwire}
Cs4p s4p vss {cwire}
Cs4n s4n vss {cwire}
Cs5p s5p vss {cwire}
Cs5n s5n vss {cwire}
Cs6p s6p vss {cwire}
Cs6n s6n vss {cwire}
Cs7p s7p vss {cwire}
Cs7n s7n vss {cwire}

* COUNTER
* The phase7 register bit reads a latched copy of stage 7 that closes about 35 ps after the
* ring stops, so it has caught up with the frozen stage and reads no earlier position than
* phase0 does. While it catches up from a stage stopped in mid-edge its outputs can dip
* towards mid-rail and come back, so the counter must not follow it then. The counter clock
* is a second latch, shut from the stop until the copy has shut, which then passes the
* copy's resolved value. Its complement is made from it and never beside it.
Xturn_close run turn_run_b vdd vss tdc_delay            ; copy closes about 35 ps after the ring
Xturn_open turn_run_b turn_run vdd vss tdc_inv
Xturn s7p s7n turn turn_b turn_run turn_run_b vdd vss tdc_sense
Xclock_in turn clock_in vdd vss tdc_inv                 ; 1 fin: the copy keeps its own load and timing
Xclock_in_b turn_b clock_in_b vdd vss tdc_inv
* The clock latch shuts from run_bx, two gates ahead of the ring's own switches, so it holds
* before the copy has moved.
Xclock_gate run_bx turn_run clock_open vdd vss tdc_nand2
Xclock_shut clock_open clock_shut vdd vss tdc_inv
Xclock clock_in_b clock_in count_clock count_clock_n clock_open clock_shut vdd vss tdc_sense ; its pair holds a rail while shut
Xclock_b count_clock count_clock_b vdd vss tdc_inv      ; complement behind the clock
Xcount0 count_clock count_clock_b c0 c0_b vdd vss tdc_toggle
Xcount1 c0_b c0 c1 c1_b vdd vss tdc_toggle
Xcount2 c1_b c1 c2 c2_b vdd vss tdc_toggle
Xcount3 c2_b c2 c3 c3_b vdd vss tdc_toggle
Xcount4 c3_b c3 c4 c4_b vdd vss tdc_toggle
Cturn_run_b turn_run_b vss {cwire}
Cturn_run turn_run vss {cwire}
Cturn turn vss {cwire}
Cclock_in clock_in vss {cwire}
Cclock_in_b clock_in_b vss {cwire}
Cclock_open clock_open vss {cwire}
Cclock_shut clock_shut vss {cwire}
Ccount_clock_n count_clock_n vss {cwire}
Ccount_clock count_clock vss {cwire}
Ccount_clock_b count_clock_b vss {cwire}
Cturn_b turn_b vss {cwire}
Cc0 c0 vss {cwire}
Cc0_b c0_b vss {cwire}
Cc1 c1 vss {cwire}
Cc1_b c1_b vss {cwire}
Cc2 c2 vss {cwire}
Cc2_b c2_b vss {cwire}
Cc3 c3 vss {cwire}
Cc3_b c3_b vss {cwire}
Cc4 c4 vss {cwire}
Cc4_b c4_b vss {cwire}

* SECOND COUNTER
* The same copy, clock latch and counter on stage 3. A stop on one counted stage's edge lies
* far from the other's, so every difference of T can be taken from a counter whose stage was
* clear of its edge at both stops. The copy's timing and the clock latch's gate are shared.
Xturn3 s3p s3n turn3 turn3_b turn_run turn_run_b vdd vss tdc_sense
Xclock3_in turn3 clock3_in vdd vss tdc_inv              ; 1 fin, as on stage 7
Xclock3_in_b turn3_b clock3_in_b vdd vss tdc_inv
Xclock3 clock3_in_b clock3_in count3_clock count3_clock_n clock_open clock_shut vdd vss tdc_sense
Xclock3_b count3_clock count3_clock_b vdd vss tdc_inv
Xstage3_count0 count3_clock count3_clock_b d0 d0_b vdd vss tdc_toggle
Xstage3_count1 d0_b d0 d1 d1_b vdd vss tdc_toggle
Xstage3_count2 d1_b d1 d2 d2_b vdd vss tdc_toggle
Xstage3_count3 d2_b d2 d3 d3_b vdd vss tdc_toggle
Xstage3_count4 d3_b d3 d4 d4_b vdd vss tdc_toggle
Cturn3 turn3 vss {cwire}
Cturn3_b turn3_b vss {cwire}
Cclock3_in clock3_in vss {cwire}
Cclock3_in_b clock3_in_b vss {cwire}
Ccount3_clock_n count3_clock_n vss {cwire}
Ccount3_clock count3_clock vss {cwire}
Ccount3_clock_b count3_clock_b vss {cwire}
Cd0 d0 vss {cwire}
Cd0_b d0_b vss {cwire}
Cd1 d1 vss {cwire}
Cd1_b d1_b vss {cwire}
Cd2 d2 vss {cwire}
Cd2_b d2_b vss {cwire}
Cd3 d3 vss {cwire}
Cd3_b d3_b vss {cwire}
Cd4 d4 vss {cwire}
Cd4_b d4_b vss {cwire}

* EARLY
Xearly_latch fb_flag ref_flag_b ref_flag early_i vdd vss tdc_latch
Cearly_i early_i vss {cwire}

* VALID AND READY
* The register is written about 0.27 ns after valid, once a wrap just before the stop has
* rippled through the counter, and ready follows about 0.13 ns later, which leaves a latch
* written from a ring node in mid-swing time to resolve.
* The slow cells delay only the rising valid, so both chains recover within tens of
* picoseconds of clear.
* The write pulse is about 50 ps at ff, since a 30 ps pulse left register latches unwritten
* with threshold offsets. The ready chain starts one stage into the pulse's delay line, so the
* longer pulse does not move ready towards the loop's clear.
Xvalid ref_flag_b fb_flag_b valid_i vdd vss tdc_nor2
Xvalid_buf1 valid_i valid_x vdd vss tdc_inv
Xvalid_buf2 valid_x valid vdd vss tdc_inv
Xwait1 valid_i wait_1 vdd vss tdc_slow_fall             ; three slow edges, about 0.27 ns at tt
Xwait2 wait_1 wait_2 vdd vss tdc_slow_rise
Xwait3 wait_2 wait_3 vdd vss tdc_slow_fall
Xready_and valid_x wait_3 ready_i vdd vss tdc_nor2
Xwrite_pulse ready_i write_b write_tap vdd vss tdc_write_pulse
Xwrite_drv write_b write vdd vss tdc_driver             ; nineteen register latches
Xwrite_b_drv write write_n vdd vss tdc_driver
Xready_buf1 write_tap ready_1 vdd vss tdc_slow_rise
Xready_buf2 ready_1 ready_2 vdd vss tdc_inv
Xready_buf3 ready_2 ready vdd vss tdc_inv
Cvalid_i valid_i vss {cwire}
Cvalid_x valid_x vss {cwire}
Cwait_1 wait_1 vss {cwire}
Cwait_2 wait_2 vss {cwire}
Cwait_3 wait_3 vss {cwire}
Cready_i ready_i vss {cwire}
Cwrite_b write_b vss {cwire}
Cwrite_tap write_tap vss {cwire}
Cwrite write vss {cwire}
Cwrite_n write_n vss {cwire}
Cready_1 ready_1 vss {cwire}
Cready_2 ready_2 vss {cwire}

* OUTPUT REGISTER
Xhold_phase0 s0p write write_n phase0 vdd vss tdc_latch
Xhold_phase1 s1n write write_n phase1 vdd vss tdc_latch
Xhold_phase2 s2p write write_n phase2 vdd vss tdc_latch
Xhold_phase3 turn3 write write_n phase3 vdd vss tdc_latch
Xhold_phase4 s4p write write_n phase4 vdd vss tdc_latch
Xhold_phase5 s5n write write_n phase5 vdd vss tdc_latch
Xhold_phase6 s6p write write_n phase6 vdd vss tdc_latch
Xhold_phase7 turn write write_n phase7 vdd vss tdc_latch
Xflip_phase0 phase0 phase8 vdd vss tdc_inv              ; complements from the held bits, not the ring
Xflip_phase1 phase1 phase9 vdd vss tdc_inv
Xflip_phase2 phase2 phase10 vdd vss tdc_inv
Xflip_phase3 phase3 phase11 vdd vss tdc_inv
Xflip_phase4 phase4 phase12 vdd vss tdc_inv
Xflip_phase5 phase5 phase13 vdd vss tdc_inv
Xflip_phase6 phase6 phase14 vdd vss tdc_inv
Xflip_phase7 phase7 phase15 vdd vss tdc_inv
Xhold_count0 c0 write write_n count0 vdd vss tdc_latch
Xhold_count1 c1 write write_n count1 vdd vss tdc_latch
Xhold_count2 c2 write write_n count2 vdd vss tdc_latch
Xhold_count3 c3 write write_n count3 vdd vss tdc_latch
Xhold_count4 c4 write write_n count4 vdd vss tdc_latch
Xhold_stage3_count0 d0 write write_n stage3_count0 vdd vss tdc_latch
Xhold_stage3_count1 d1 write write_n stage3_count1 vdd vss tdc_latch
Xhold_stage3_count2 d2 write write_n stage3_count2 vdd vss tdc_latch
Xhold_stage3_count3 d3 write write_n stage3_count3 vdd vss tdc_latch
Xhold_stage3_count4 d4 write write_n stage3_count4 vdd vss tdc_latch
Xhold_early early_i write write_n early vdd vss tdc_latch
.ends
