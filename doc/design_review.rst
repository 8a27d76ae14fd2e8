Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is kept with its failing case, its severity, the fix that the plan now carries, and the test or run that covers it. A finding whose test is not built yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Read half a period after ``fb`` and applied one ``clk_dig`` later, the loop has 1.5 to 2 periods of latency. Set for 2.5 MHz and 65 degrees in the s-domain, its -3 dB frequency reaches 4.1 to 4.2 MHz at +15% gain.
     - major
     - Alpha and rho are set in the z-domain with two periods of latency, crossover 2.4 MHz, zero 0.45 MHz, normalisation within 10%.
     - The blocks bench's ``bandwidth``, ``bandwidth_3db`` and ``phase_margin`` rows at every corner, from the factor that the calibration sets in the cold start of the RTL around the plant fitted at that corner, applied to the loop gain of the corner's measured DCO table and TDC LSB, worst of N = 12 and 16 (``tests/test_calibration.py`` for the arithmetic). The model's gain calculation has a unit test (``tests/test_model.py``).
   * - 2
     - With ``fb`` leading and ``ref`` lagging 1 to 2 ns, ``clk_dig`` sampled words that were still rippling, so one word in GAIN_CAL could be 255 LSB wrong.
     - major
     - ``ready`` rises 0.4 ns after ``valid``; ``clk_dig`` is decoded at or after half the period for every N; a word is used only with ``valid`` and ``ready``; T is reloaded after every skipped word.
     - ``tests/rtl/tdc_decode_tb.sv`` (a word read before ``ready``, and the word after a skip), the TDC bench's ``ready`` delay, and the divider bench's ``clk_dig`` position for every N.
   * - 3
     - An integer preset 0.5 LSB off the true code drops the phase recovered in 30 cycles from 62 to 47 ps, failing the model agreement.
     - major
     - The preset loads the fractional filter bits from a DCO fit made at the loop deck's own step and loads.
     - The loop run takes the fraction of its preset word from a fixed-code run at its own step and loads and prints the phase error of its first cycle (``loop.start_error_ps``) and the model agreement (``loop.model_error_pct``). A figure for the starting frequency error alone is not printed yet, because the first correction comes before three feedback periods have passed.
   * - 4
     - The loop bench repeated the whole characterisation and a settling run, 39 to 70 minutes against 30.
     - major
     - Separate ``settle`` and ``noise`` benches, each fitting only what it uses; ``minutes`` from each bench's own count.
     - Covered by the bench layout of ``signoff/sampling_clock.toml``; the ``settle`` and ``noise`` benches are not built yet.
   * - 5
     - ``tdc_count`` multiplied each conversion's error by the run length: the first word after a preset was T less a reset value of 0, and a 1 ps driver skew added 4 LSB over 32 conversions.
     - major
     - The first word after reset or a skip only loads T; ring and counter start from ``.ic``; ``ref`` enters through a buffer that matches the driver of ``fb``; the row subtracts the static offset measured for both edge orders.
     - ``tests/rtl/tdc_decode_tb.sv``, the TDC bench's offsets in both orders, and the loop run's ``tdc_count`` row.
   * - 6
     - At ss the top band reached 4.00 GHz only at fine 63, and at ff the lowest band of a narrow design landed above 3.0 GHz.
     - major
     - Band 255 at fine 32 at least 4.07 GHz at ss with doubled wire loads, band 0 at fine 32 at most 2.95 GHz at ff, eight band bits.
     - The DCO bench prints band 0 and band 255 at fine 32 (``blocks.dco_band0_f32_ghz``, ``blocks.dco_band255_f32_ghz``) at every corner and with doubled wire loads.
   * - 7
     - A reset while locked near band 0 at ff moved the band with the gate still open, passing 120 ps pulses.
     - major
     - Reset drops the gate enable at once and moves the code only after a two-flop ``clk_dig`` synchroniser; preset loads follow the same order.
     - The reset order is in the RTL and its reset test; the gate bench with a reset while locked at ff is not built yet.
   * - 8
     - A reference lost during band search left the sequencer waiting, and a reversed fine polarity was hidden or diverged.
     - major
     - NO_REF after 8 ``clk_dig`` cycles without Gray-count movement, restart after 64 edges; ``gain_cal`` accepts only a positive product within 0.25 to 4 times nominal; ACQUIRE times out.
     - The logic bench (``benches/logic``): ``fail_fine_reversed``, ``fail_no_band_high`` and ``fail_no_band_low`` end in CAL_FAIL with the gate closed and no lock flag; ``sequencer_tb`` checks the ACQUIRE time-out after exactly 4096 cycles, and ``ref_monitor_tb`` NO_REF within five cycles and the return after 64 edges.
   * - 9
     - A synchronised toggle flagged loss of reference 3.5 to 4.5 periods after the missing edge.
     - major
     - In LOCKED, two consecutive conversions with ``valid`` low raise the flag, 1.5 periods after the missing edge.
     - ``tests/rtl/ref_monitor_tb.sv`` and the loop run's ``lor_flag`` row.
   * - 10
     - A buffer at 45.3% nominal duty fell to 44.3% with mismatch, under the runt limit.
     - major
     - Gate and buffer 48 to 52% at nominal, DCO ``ck_p`` duty 47 to 53%, clock squared from the ``ck_p``/``ck_n`` crossing.
     - The blocks bench's buffer and DCO duty (``blocks.outbuf_duty_*``, ``blocks.dco_duty_pct``); the seeded gate bench is not built yet.
   * - 11
     - A 2.5 MHz fine LSB and a 25 ps TDC LSB lock into a limit cycle near f_ref/32 worth 5.3 to 6.5 ps rms.
     - major
     - Fine LSB at most 1.0 MHz at 4 GHz at every corner, TDC LSB 8 to 12 ps.
     - The blocks bench's fine LSB and TDC LSB (``blocks.dco_fine_lsb_mhz``, ``blocks.tdc_lsb_ps``) at every corner.
   * - 12
     - Near lock the sign of the TDC word alternated, so the first-order shaping moved to half the reference rate.
     - major
     - A fixed delay in the reference path keeps the feedback first at lock, and the loop regulates the word to a set point near 16 LSB: 15 in this release, one LSB off the turn boundary (review finding S4).
     - The loop run prints the TDC sign over its reference-present cycles (``loop.sign_flips``).

Cases of the second review
--------------------------

A second reading of the plan and the specification found six more cases. Each case that held for the plan is kept here with its status in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The reference returns in HOLD at a phase where ``clk_dig`` samples ``valid`` low and the next clear erases the new edge. With the held code within one fine LSB the phase drifts by 1 ps a cycle or less, so the loop can sit with no usable word for hundreds of cycles.
     - major
     - The TDC clears on a short pulse at the rising edge of ``clk_dig``, so a reference edge that comes after the pulse is kept and paired with the next ``fb``; only edges inside the pulse are lost, a zone of about the pulse width rather than 30% of the period. The rule for the rest is written in the logic notes: when the reference is live and several successive words are unusable, the sequencer inverts ``s`` for single feedback cycles and restarts the measurement.
     - Built as findings L21 and P3 below: after four unusable words of either kind while the reference counter moves, one DCO cycle is added to one feedback period. The logic bench's ``hold_return_phase*`` cases return the reference at eight phases over one period, and ``logic_start_tb`` returns it 1.5 ns late into the dead zone (two additions, then lock).
   * - R2
     - At lock the fine range left after the band search is about 0.5% either side, and a supply fall to 0.665 V or heating towards 125 C moves the ring by more. The fine code saturates and lock is lost with no action.
     - major
     - In LOCKED, when the fine code nears an end, the band steps by one and the fine code moves back by the measured band-to-fine ratio in the same cycle.
     - Built as findings L9 and P5 below. The logic bench's ``drift_up_n16`` and ``drift_down_n13`` cases drift the DCO by 1% over 5 us in lock: the lock flag holds, the band steps by one at least 64 cycles apart, the fine code stays off both ends, and each step moves the phase by under 2 LSB (0.57 and 1.08 LSB in the bench's run).
   * - R3
     - Near 3 GHz at ff a band step is 0.28% while one count in a 64-cycle window is 1.56%, so the search can keep a band seven steps off, beyond the reach of the last two-band step.
     - major
     - Replaced by findings L18 and P2 below: each step of the search decides only the sign of the drift, the count first and the sign of the TDC phase change when the count is exact, so the search ends in the band just below the target. Gain calibration then keeps whichever of that band and the next has the smaller drift at fine 32 and starts ACQUIRE from the fine code that the drift and product predict.
     - ``band_search_tb`` and ``gain_cal_tb``, and the logic bench's ``search_ff_n12_phase*`` cases (ff, N = 12, eight reference phases and ring residues), each checking the band at the end of the search and the start band and fine code against the plant's.
   * - R4
     - A second loss of reference during re-acquisition is flagged only after 8 ``clk_dig`` cycles of a still Gray count, and the next state is open.
     - major
     - In ACQUIRE entered from HOLD, loss is flagged after two ``clk_dig`` cycles without Gray-count movement, and the state returns to HOLD with the last held code.
     - The logic bench's ``ref_lost`` and ``ref_lost_after_kick`` cases stop the reference again 8 periods into the re-acquisition: back to HOLD within 8 periods with the same code, and no start-up state visited. ``code_hold_tb`` checks that a second loss before lock restores the first loss's code.
   * - R5
     - The counter and the phase register can disagree by a whole turn when the ring stops with its counted phase in mid-transition, and with a set point of one turn the ring stops near that boundary at every conversion.
     - major
     - Bit 7 of the phase register takes one resolved copy of the counted stage (``tdc_sense``). The counter is clocked from a second latch that holds while that copy catches up with a stopped ring and then passes its resolved value, with the complement made behind the clock, so the counter counts the copy's decision exactly once.
     - The TDC bench sweeps the stopping point through a full turn in sub-LSB steps and counts disagreements (``blocks.tdc_wrap_errors``, rows ``tdc_wrap`` and ``tdc_wrap_wire2x``): 0 at tt, ss and ff with nominal and doubled wire loads in runs of the TDC bench alone, where it read 2 at ss with doubled wire loads before the clock latch.
   * - R6
     - ``outbuf`` had no reset, so its sampling flops and latch could power up open and pass the DCO's first irregular cycles.
     - major
     - A ``clr`` port forces both flops and the latch closed. The logic drives it from power-on and releases it two ``clk_dig`` edges after the bias is enabled, when the DCO has written every dynamic node of the gate.
     - The buffer bench starts with the gate's nodes at 1, ``clr`` high and the clock stopped, then starts the clock and counts output pulses before ``en`` (``blocks.outbuf_powerup_pulses``, 0 at every corner in CI's run). The figure is printed, not gated, for the same reason as R5. The release order is in the RTL reset test.

Findings of the first loop's review
-----------------------------------

The first closed loop was read again from its netlists, benches and waveforms, and the plan's changes for its findings were read once more for faults between the parts (P1 to P6). Each finding is kept below with its test or run. The findings on noise, start from rest, the gate's clear and the TDC's margins (L7, L8, L13, L14, P4, and the circuit half of L12) are not covered yet, and say why, and L22 is not met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The TDC bench ran at a 5 ps step and the loop at 2 ps, where the ring runs 2.5% faster at tt. Each loop word read about 4 ps more than the bench's LSB and offset predicted, and the running sum reached 10 LSB at tt against 2.
     - major
     - The loop bench measures the TDC's LSB and offsets at the deck's own step, integration method and options, with the loop's drivers and pacing.
     - The loop run's ``tdc_count`` rows. The TDC note records LSB and offset at 5, 2 and 1 ps.
   * - L2
     - The offset at lock came from a constant interval, so the ring stopped at two or three positions, and the mean of 16 words is good only to one LSB over their count.
     - minor
     - Paced conversions over the loop's own intervals (28 since T2), stepped by the golden ratio, stop the ring at most of its positions, and the offset is the slope of a line through their running sum.
     - ``tests/test_bench_measures.py`` (an ideal ring with a known offset, against the mean of few words) and the loop run's ``tdc_stop_positions``.
   * - L3
     - In the fixed-code run that places the reference, ``bias_en`` rises about 21 ps later than in the loop run, and at ff the fine code switches before the divider's fourth edge, so the loop run starts 25 to 29 ps late at tt and ss and 111 ps at ff instead of 60 ps.
     - major
     - The fixed-code run takes the loop run's own power-on and enable timing and only settled feedback edges, and the bench fails on a start error more than 5 ps from 60 ps.
     - The fixed-code run is the loop deck itself, compiled with the preset code and alpha and rho at zero, with one reference edge after LOCKED that measures the reference buffer's delay, and the bench fails when ``start_error_ps`` lies more than 5 ps from 60 ps (``start_check``, tested with starts inside and outside the band and with no figure). A whole sign-off run started 59.98, 59.99, 59.92 and 60.00 ps late at tt, ss, ff and tt with doubled wire loads.
   * - L4
     - The model's recovered phase is taken toward the bench's offset while the transistors settle about 0.5 LSB away at ss.
     - major
     - Measure recovery toward the phase at which the transistors settle.
     - Replaced by the fix of S1 below: the fitted settle point measured shape rather than gain, and both now recover toward the lock point that the loop's own TDC measurement gives.
   * - L5
     - Edge pairing, start error, recovered phase, model share, loss-of-reference delay and hold error in the loop bench have no test of their own.
     - major
     - One analysis path, tested on synthetic edges with known answers.
     - One path in ``benches/measure.py`` (edge pairing, window means, correction sign, divide count, running sum, loss-of-reference delay, hold error, recovered phase, model share, track difference), with ``tests/test_measure.py`` on synthetic edges with known answers, both orders where a worst is picked, and garbled input that must fail.
   * - L6
     - The phase word is decoded two ways: the RTL counts ones and the loop bench rejects a word with a bubble, such as ``10000001`` read in mid-edge.
     - minor
     - One decoding in the logic and the bench.
     - The bench decodes as ``rtl/tdc_decode.sv`` does (``measure.johnson_position``): ``10000001`` reads 14, and a test checks the bench's decoding of every word against the logic's rule (the ones of ``phase[7:0]``, or 16 less them when bit 7 is set). ``tdc_decode_tb`` checks the RTL half.
   * - L9
     - Targets land at fine 16 to 46 with 5.9 MHz of room at worst, while the DCO moves about 4.6 MHz per mV and 5 MHz per K at tt, so ordinary warm-up saturates the fine code and lock is lost.
     - major
     - In LOCKED, an integer fine code within 8 units of an end steps the band by one toward it and moves the filter word back by the band-to-fine ratio that gain calibration measured, in the same cycle, clamped to 16 to 47, with no step back for 64 cycles.
     - ``sequencer_tb`` (steps down and up with the ratio, the 64-cycle quiet time, both clamps, no step without a ratio or below band 0) and the logic bench's ``drift_up_n16`` and ``drift_down_n13`` cases.
   * - L10
     - Every band line has the same driver while line 7 loads 128 times line 0, so a step 127 to 128 with the gate open leaves one half-cycle of 39.9% of the period at tt.
     - major
     - Drivers sized to their lines, or a thermometer-coded top.
     - The drivers are four inverters whose last two stages scale with the line (``dco_driver0`` to ``dco_driver7``), with a weak rise in stage 2 so that a band step adds capacitance before it removes it. The blocks bench steps 127 to 128 and back and 95 to 96 and back with the gate open and prints the shortest half cycle at the output and at ``ck_p`` (``blocks.dco_band_step_half_cycle_pct``, 49.8% at tt, 49.6% at ss with doubled wire loads and 49.7% at ff; at ``ck_p`` 47.1% at ff against the ring's own 47.6%). The gate bench will take the case over.
   * - L12 (logic)
     - A ring that never starts leaves the logic, which runs on ``clk_dig``, with no clock to reach CAL_FAIL.
     - major
     - A watchdog on ``pclk`` that sees no ``clk_dig`` edge for 64 ``pclk`` cycles drops ``gate_en`` directly and reports CAL_FAIL and the watchdog in STATUS.
     - ``sequencer_tb`` (watchdog after 64 ``pclk`` cycles and its release) and the logic bench's ``dco_dead`` case (``cal_fail``, STATUS.watchdog and STATUS.cal_fail set, gate low, the bus still answering). The start of the ring from rest when the bias comes up is not covered yet: it needs the DCO bench driven by the bias block, which is not built.
   * - L16
     - On the reference's return HOLD went straight to LOCKED with the lock flag high, and the first error of up to 200 LSB stepped the fine word to an end of its range.
     - major
     - The return goes through ACQUIRE with the lock flag low, and only LOCKED steps the band.
     - ``logic_preset_tb`` (return through ACQUIRE with the lock flag low and the gate open, lock 64 edges later) and the logic bench's ``hold_return_phase*`` cases (eight return phases, fine code never at an end, lock again within 10 us).
   * - L17
     - The normalisation window was centred on the plan's product, so the built blocks sat at 0.36 to 0.80 of nominal, near the 0.25 limit of CAL_FAIL.
     - major
     - ``GAIN_NOMINAL`` resets to the built blocks' product, 0.0530 (TDC LSB 11.45 ps at the loop's step and 0.607 MHz per fine LSB at 4 GHz, tt), and ALPHA and RHO reset to the gains designed for it.
     - ``gain_cal_tb`` (CAL_FAIL at 5 and 1/5 times nominal), the logic bench's cold starts on plants from 0.014 to 0.119 (product and factor checked within 10%), and the blocks bench's cold starts at every corner (``blocks.n12_factor``, ``blocks.n16_factor``).
   * - L18
     - One count in a 64-cycle window is 1.56%, 3 to 4.4 band steps, so the count alone cannot resolve the last band.
     - major
     - When the count is exact, the sign of the TDC phase change over the window decides the step (finding P2).
     - ``band_search_tb`` and the logic bench's ``search_ff_n12_phase*`` cases.
   * - L19
     - ``code_hold`` took the asynchronous reset, so a reset in HOLD moved the code with the gate still open.
     - major
     - The held code is released only through the two-flop code synchroniser, like every other code change.
     - ``logic_reset_tb`` (a reset in HOLD moves the code only at the third edge) and ``code_hold_tb``.
   * - L20
     - ``p_sel`` and ``s`` followed the register on every ``clk_dig`` edge in any state, and N = 17 was reachable.
     - major
     - N outside 12 to 16 is refused with ``pslverr`` and a sticky flag; a valid write restarts through the band search with the gate closed; the divider setting changes only at a restart, apart from single-period cycle additions.
     - ``regs_tb`` and the logic bench's ``registers`` case (N = 11 and 17 refused while locked, N = 12 taken, gate closed, new search, lock again within 10 us).
   * - L21
     - A reference edge between about 1.3 ns after ``fb`` and the clear gives ``valid`` without ``ready``, so the loop gets no correction and no loss flag for hundreds of cycles.
     - major
     - After four unusable words while the reference counter moves, one DCO cycle is added to one feedback period (finding P3).
     - ``ref_monitor_tb`` (addition after four unusable words of either kind and not after three), ``logic_start_tb`` (return 1.5 ns late), and ``gain_cal_tb`` (a slip inside a window).
   * - P1
     - A cap on the first errors after HOLD still moved the fine word by 11 to 46 units.
     - major
     - ACQUIRE first brings the phase within one DCO period by adding one DCO cycle to single feedback periods, at most N - 1 times, then runs the filter, whose first error only primes it.
     - ``sequencer_tb`` (15 cycles added at N = 16, the window's edges), ``loop_filter_tb`` (primed start) and the ``hold_return_phase*`` cases.
   * - P2
     - The band search's TDC refinement needed an LSB, which is only known after gain calibration.
     - major
     - Each step decides only a sign.
     - As L18.
   * - P3
     - A slip on ``valid`` without ``ready`` missed a reference erased by the clear, and ACQUIRE from HOLD would flag a false loss.
     - major
     - A slip follows four unusable words of either kind while the counter moves; in ACQUIRE from HOLD a loss needs the counter stopped too.
     - ``ref_monitor_tb`` (loss in a re-acquisition only with the counter stopped) and as L21.
   * - P5
     - A band step could toggle, and a loss just after a step restored a fine code under the wrong band.
     - major
     - The new fine code is clamped to 16 to 47, no step back for 64 cycles, and the band is part of the held code.
     - ``sequencer_tb`` (clamps, quiet time), ``code_hold_tb`` (band and word restored together) and the drift cases.
   * - P6
     - A bound counted on ``pclk`` cannot move a state clocked by ``clk_dig``.
     - major
     - The ``pclk`` watchdog drops ``gate_en`` directly, which the gate takes asynchronously.
     - As L12 (logic).
   * - L15
     - The blocks bench stopped in its TDC part at ss with doubled wire loads, so the three doubled-wire range rows failed there.
     - major
     - At ss with doubled wire loads ``ready`` rises 1.37 ns after the later pin edge, and the bench cleared the TDC 1.1 ns after it. The bench now clears 1.7 ns after the later edge.
     - The blocks bench's range, overlap and cold-start rows at ss with doubled wire loads. In the run outside CI the TDC there gave a 21.9 ps LSB and two counter and phase-register disagreements over the sweep (case R5), which stand in ``signoff/pending``.
   * - L22
     - The loop bench takes 79 to 93 minutes of one core a corner on this machine, and the blocks bench 32 to 45, so CI takes about 105 minutes of its 120.
     - major
     - One fixed-code run shortened to what settles, a TDC measurement of only the conversions that the loop uses, and both fine ends of a band in one run.
     - Not met; see S17 below for the figures of this release. The band check is gone, one fixed-code run places the code (two where the DCO fit's first code is out of reach), the TDC measurement runs beside the DCO fit, the run stops the reference for 6 periods in place of 8, and the blocks bench runs its parts side by side and at a lower priority than the loop run. The loop bench takes 74 to 93 minutes of one core a corner and the blocks bench 26 to 39, against 45 and 15; the 38 reference cycles alone take 44 to 52 minutes at 2 ps. The case stands in ``signoff/pending``.
   * - L11
     - The DCO bench fed an ideal 20 uA, while the bias block gives 19.2 uA at tt and 17.3 uA at ss into the DCO's diode, so the loop deck ran 4,800 ppm below the DCO fit at tt and every loop corner needed a second fit and fixed-code run. The bias bench loaded a 4-fin diode.
     - major
     - The DCO bench, its band-step deck and the loop's DCO fit take ``ibias`` from the bias block, started as the loop deck starts it; the bias bench loads ``dco_bias``.
     - The DCO note's fit against the loop deck (``block_fit_ppm`` +59 at tt and +117 at ss) and the blocks bench at every corner.
   * - L7, L8, L13, L14, L12 (circuit), P4
     - The DCO's phase noise and the bias noise into the ring, the gate's clear, the counter's margin and mismatch, and the start of the ring from rest.
     - major
     - As the review gives them.
     - Not covered yet: the noise, gate and mismatch benches and the changes to the bias and DCO are not built.

Findings of the review of the calibrating logic
-----------------------------------------------

The release with the calibrating logic and the loop at every corner was read again from its RTL, benches, netlists and pending list (S1 to S17), and the plan's changes for the logic were read once more (P7 to P10). The loop bench's findings and the TDC counter are covered below. The logic's recovery paths (S10 to S16, P7 to P10) are covered below. The gate's first flop (S7), the bias noise (S8) and the supply rejection (S9) are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - ``model_error_pct`` was taken toward a settle point fitted by laying the model's response on the run, so a loop with twice the model's gain read 18.5%.
     - major
     - Both recover toward the lock point, the set point less the fb-first offset of the loop's own TDC measurement, and nothing of the run enters it. The bench prints the point's uncertainty and the RMS difference of the two tracks over cycles 1 to 15.
     - ``tests/test_bench_measures.py``: synthetic runs made from the model with half its gain and with the sign reversed read over 20% and fail the row, and a run settling 4 ps beyond the lock point reads 3 ps more recovery than the model. A run with twice the gain reads 16.2% and one with a cycle more of latency 0.0%, because the row compares the phase recovered at cycle 31 alone. Those two cases stay in as expected failures (``xfail``) and are listed misses; the printed RMS difference of the tracks (14 and 2.5 ps against under 0.2 ps for the model itself) shows both. The corner runs (bench ``loop`` run alone, N = 16) read 0.93, 0.92, 0.69 and 4.07% at tt, ss, ff and tt with doubled wire loads, with the tracks 0.23 to 0.64 ps apart and the lock point good to 0.7 to 3.3 ps.
   * - S2
     - A conversion without ``valid`` and ``ready`` dropped out of the TDC sum with the word after it, and forcing ``ready`` low on two conversions in three gave a better figure.
     - major
     - The row covers the conversions of cycles 1 to 32, each read on the first ``clk_dig`` edge after its later pin edge. Each of them and the one before cycle 1 must be usable, or the bench stops with the time of the first that is not.
     - ``tests/test_bench_measures.py`` forces ``ready`` low on the conversion of cycle 1 and on that of cycle 11, and the analysis stops with "not usable" at each. With the first lead-in conversion not ready the row still takes its 32 words. Every corner run printed ``tdc_words_used`` = 32.
   * - S3
     - The loop run had 38 cycles with 6 stopped, so ``lor_hold`` saw 6 periods without the reference.
     - major
     - 40 reference cycles from the first conversion in LOCKED, 32 with the reference and 8 without it.
     - The loop bench's schedule (``CYCLES`` 40, ``STOPPED`` 8), with the synthetic loop in the tests built from the same constants, and the corner runs' ``lor_flag`` and ``lor_hold`` rows.
   * - S4
     - The ``tdc_count`` row stood as out of reach while fixes were known and unbuilt.
     - minor
     - A row with a known fix stays an open row with that fix named.
     - ``signoff/pending`` held ``tdc_count`` and ``tdc_count_tt`` open with their figures (2.09 LSB at tt and 2.52 at ss with the row's conversions fixed at cycles 1 to 32) and the next fix. That fix is now built: a set point of 15 LSB, one turn less one LSB, which the specified start reaches from below without a word of one whole turn. The corner runs (bench ``loop`` run alone, N = 16) read 1.00 LSB at tt, 1.35 at ss, 1.86 at ff and 1.42 at tt with doubled wire loads, and both rows left the pending list. A set point of 17 LSB was run first and read 2.16 LSB at tt, because its words sat at 16 from cycle 20 to 30 on the way up; the failure note on the TDC running sum from cycle 1 gives both.
   * - S5
     - The DCO bench and the loop's DCO fit ran on an ideal 20 uA, so the loop deck ran about 4,800 ppm off the fit's code at tt and every corner needed a second fit and fixed-code run.
     - major
     - As L11: the bias block drives ``ibias`` in every DCO deck.
     - The DCO note's fit against the loop deck, and the loop runs' ``block_fit_ppm`` and ``fixed_runs``: +59 and +117 ppm at tt and ss in the DCO note, and +59, +117, +110 and +66 ppm at tt, ss, ff and tt with doubled wire loads in the loop runs, each with one fixed-code run.
   * - S6
     - The counter's clock and its complement came from two inverters on the sense latch, which both sat near mid-rail when stage 7 stopped in mid-edge, so the first toggle flop could count twice (``tdc_wrap_errors`` 2 at ss with doubled wire loads).
     - major
     - The counter is clocked from a second sense latch, shut from the stop until the copy of stage 7 has closed, with its complement made by an inverter after it.
     - Rows ``tdc_wrap`` and ``tdc_wrap_wire2x``: the TDC bench read 0 at tt, ss and ff with nominal and doubled wire loads, and the failure note on the copy of stage 7 catching up gives the runs. Mismatch seeds on the counter (L14) are not run yet.
   * - S17
     - CI had no room for the benches still to come: 84 minutes and 473 minutes of CPU with three of eight benches built.
     - major
     - One fixed-code run from a DCO fit on the bias block, a TDC measurement that ends before it, a short blocks bench, and every fault aimed at a short bench.
     - Not met. In the whole sign-off run of this release (71 minutes on eight cores) the loop bench took 58 to 68 minutes of wall time a corner, ff over 65, and the blocks bench 22 to 33 minutes of ngspice CPU a point, against 15. The fine-polarity fault is built and tested as a patch but kept out of the configuration, because its rerun of the blocks bench at three corners comes after the loop runs and would take CI past 80 minutes. The case stands in ``signoff/pending``.
   * - S7
     - The gate's first enable flop was a dynamic TSPC flop with no cross-coupled pair and the latch had no keeper, so an enable edge on the clock edge could leave a half level for a period.
     - major
     - The first sample is a static flop with a cross-coupled pair, and the latch's storage node has a keeper.
     - The buffer bench bisects a rising and a falling ``en`` edge onto the first flop's decision, 26 halvings from 187.5 ps, at tt, ss and ff with nominal and doubled wire loads (``outbuf.measure`` run alone at each point, schematic): the shortest output pulse at the bisected point is 49.44% (ss with doubled wire loads) to 49.94%, and the first flop resolves in 44 to 114 ps. The same bisection of the earlier gate at tt left pulses of 10.2% (rising ``en``) and 5.2% (falling). The gate bench repeats the bisection at 12 halvings over ten mismatch seeds of 15 mV with the DCO run beside it, and its shortest pulse is 46.88% at tt, 46.43% at ss and 45.06% at ff (schematic, runs ``gate_tt`` to ``gate_ff``). The ff figure comes from two seeds whose ring was still settling, so the row stays open until every seed has its own settling run.
   * - S10
     - A slip always added one DCO cycle and the return from HOLD counted usable words, so a DCO 0.1% fast in HOLD at N = 16 crept back into the dead zone after every slip and stayed in HOLD; a gain window with fewer than 16 pairs ended in CAL_FAIL.
     - major
     - HOLD counts 64 reference edges on the Gray count. A phase drifting into the dead zone is carried across it, with the loop open in the direction it was drifting (N - 5 cycles round the period from the feedback-first side) and with the loop closing toward the set point. A gain window short of pairs runs again, at most three times.
     - The logic bench's ``hold_fast_*`` and ``hold_slow_*`` cases: the DCO 0.1, 0.3 and 0.6% fast and slow at N = 12 and 16, each at four return phases, the review's 0.1% fast return at phase 0.1 and 0.4% slow return at N = 16; all return, relock and keep the gate open. ``ref_monitor_tb`` returns with every word unusable, ``sequencer_tb`` checks both crossing lengths, ``gain_cal_tb`` reruns a short window.
   * - S11
     - Band steps were allowed in LOCKED only, so a re-acquisition that needed one ran the fine code to its end and timed out into CAL_FAIL with the gate closed.
     - major
     - Band steps in ACQUIRE once the filter runs. A time-out of an ACQUIRE entered from HOLD or LOCKED returns to HOLD with the held code and the gate open.
     - ``sequencer_tb`` (steps in ACQUIRE only once the filter runs, the first time-out to HOLD), ``logic_recovery_tb``, and the logic bench's slow returns, which step the band in ACQUIRE (with the DCO 0.6% slow at N = 16 the band moves one or two steps).
   * - S12
     - A reference lost after a loss of lock sent ACQUIRE to NO_REF with the gate closed and no ``lor``.
     - major
     - With the gate open (LOCKED, HOLD and an ACQUIRE entered from either), a missing reference raises ``lor`` and enters HOLD with the code from the history.
     - The logic bench's ``unlock_loss_kick40``, ``kick60``, ``kick80`` and ``kickminus60`` (a phase jump at N = 14, then a stopped reference in ACQUIRE): ``lor`` within 4 periods, HOLD, the gate open. ``sequencer_tb`` checks the state path.
   * - S13
     - A band-search window with no usable pair kept its bit, so 27 of 384 starts with a 0.7 ns dead zone ended one band high, and the gain calibration compared only the band above.
     - major
     - A window with a count of 64 and no pair repeats its bit after a crossing, at most three times, then CAL_FAIL. The gain calibration measures the bands on both sides and keeps the one nearest the target. A crossing holds the settling and restarts a window it falls in, which a first build of the fix missed (eleven of 64 searches one band high with the wider zone).
     - The logic bench's ``search_*`` cases: 16 reference phases at ss with doubled wire loads and at ff, N = 12 and 16 (and 24 phases at ff, N = 12), each in the right band. ``band_search_tb`` (empty windows, CAL_FAIL after three repeats) and ``gain_cal_tb`` (the band below after a search one band high).
   * - S14
     - ``lock`` was a decode of the state, and ``regs`` synchronised the state bit by bit for its write checks.
     - minor
     - ``lock`` and ``cal_fail`` are flops loaded from the next state; ``regs`` reads one synchronised ``running`` bit.
     - ``test_rtl.py`` checks that ``lock`` comes from a flop (a decoded ``lock`` fails), ``sequencer_tb`` the registered outputs, ``regs_tb`` the refusals on the ``running`` bit alone.
   * - S15
     - ``-32'(quotient)`` and a function's ``return {...}`` did not parse in Yosys's default front end.
     - minor
     - Both rewritten.
     - ``test_rtl.py`` reads every RTL file with ``read_verilog -sv`` and with ``read_slang``, and both readers must refuse the old constructs.
   * - S16
     - The logic bench's plant had a 0.43 ns dead zone, no frequency offset in HOLD, no loss after a loss of lock and coarse cold-start phases.
     - major
     - The plant's dead zone from the TDC bench's timing at each corner (0.61 ns at tt, 1.30 ns at ss with doubled wire loads, 0.42 ns at ff), and the cases of S10 to S13 and P7 to P10. The blocks bench's cold start takes the TDC's timing of the same run.
     - The logic bench: 178 simulations, 401 s of one core in its last run. Four checks fail and are listed misses with their reasons: three second losses in a re-acquisition flag at 4.05 periods (P9), and the 0.40 ns step drives the fine code to 63 in LOCKED. Every other check passes, and the largest output frequency error with the gate open and ``lock`` low is 1.62% (two time-outs, DCO 1.6% slow), within the hold row's 2%.
   * - P7
     - A crossing toward the drift fought the walk on the return from HOLD, and its cycles fed the filter a ramp.
     - major
     - With the loop closing a crossing goes toward the set point and its cycles count as the walk's; a crossing under way at the return finishes first; the filter is held from a crossing's first cycle until three edges after its last.
     - ``sequencer_tb`` (a crossing under way at the return, the walk counting a crossing, the filter held), and the logic bench's ``hold_fast_*_edge64_1350ps`` and ``1400ps`` cases at N = 12 and 16, tt and ss with doubled wire loads: all relock, and none moves the band more than one step.
   * - P8
     - After a loss of lock the bare two-miss rule flagged a live reference whose edge sat in the window where ``valid`` falls.
     - major
     - Two misses count at once only after a usable word within 32 LSB of the set point and with no cycle added in the last three edges; otherwise the Gray count must have stopped too.
     - The logic bench's ``phase_step_early_400ps_n16`` (reference stepped 0.40 ns early in LOCKED, present throughout): no ``lor``, relock. ``ref_monitor_tb`` checks both rules. Its fine code reaches 63 on the first proportional step in LOCKED, a listed miss.
   * - P9
     - With the Gray rule the flag took 4.46 to 4.96 periods.
     - minor
     - The flag comes on the Gray count's second still edge with no further register. The synchroniser's second flop takes the falling edge of ``clk_dig``, so that edge comes at most three ``clk_dig`` periods after the missing edge, and one still count over a period that an add lengthened flags as well.
     - The logic bench's second losses in a re-acquisition flag at 1.48 to 3.05 periods, with the DCO on frequency and 0.8 to 1.9% slow at N = 12 and 16 (``reacquire_loss_slow_*``). With both synchroniser flops on the rising edge, a slow DCO put the flag at 4 (1 + drift) periods, 4.02 to 4.07 in those cases (failure note on the loss flag with a slow DCO). ``ref_monitor_stretch_tb`` flags within 3.05 periods at 2% and 1.3% slow, on frequency and 1.3% fast, and never on a live reference.
   * - P10
     - A time-out back to HOLD could repeat with a stale code, since an ACQUIRE entered from LOCKED had no held code and could run the band far off.
     - major
     - A loss of lock keeps the code from before its first bad word; a recovering ACQUIRE stays within two bands of its start; a second time-out in a row with the reference present goes to BAND_SEARCH with the gate closed and STATUS bit 10 set.
     - ``code_hold_tb`` (the snapshot), ``sequencer_tb`` (band reach, both time-outs), ``logic_recovery_tb`` (the gate closed before the code moves), and the logic bench's ``double_timeout_n16``: two ACQUIRE runs of 4096 cycles, a search with the gate closed, STATUS bit 10 set and a new lock.
   * - S8, S9
     - Bias noise reaches the footer unfiltered (S8), and the ring has no supply rejection (S9).
     - major
     - As the review gives them.
     - Not covered yet. S8 comes with the noise bench, and S9 with the datasheet's statement of the supply ripple and noise that the spur and jitter rows allow.

Findings of the review of the recovery landing
----------------------------------------------

The release with the recovery paths was read and run again (T1 to T10), and the plan's changes for them were read once more with a cycle-level model of the loop, the filter and the walk (P11 to P15). The loop figures and the logic bench's layout are covered below. The static gate with its bench, the logic repairs and the two TDC counters are covered. The start from rest is not, and its row says why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1, P15
     - ``model_error_pct`` compared the phase recovered at cycle 31 alone, so a loop with twice the model's gain read 16.2%, and a gap taken over a negative recovered phase passed a loop of reversed sign.
     - major
     - The row's figure is the largest gap between the two recovered-phase tracks over the first 30 cycles, as a share of the magnitude of the transistors' recovered phase, both toward the unfitted lock point. A run whose recovered phase is not positive stops the bench, which fails the row.
     - ``test_bench_measures.py``: runs made from the model with 0.5 and 2 times its gain fail the row (41% and 31%), and a reversed sign stops the analysis. One more cycle of latency reads 7.8% and stays a strict ``xfail`` listed miss; the track RMS printed beside the row (2.5 ps against 0.2 to 0.8 ps in the corner runs) shows it. ``test_measure.py`` tests the measure itself. In this release's whole sign-off run the row reads 2.18% at tt, 2.74% at ss, 2.25% at ff and 2.29% at tt with doubled wire loads.
   * - T2
     - ``tdc_sum_error_lsb`` carried up to one LSB of ring residue plus the word count times the offset's own error, so 1.86 against 2 at ff was inside its noise.
     - major
     - The fb-first offset comes from a train of 28 paced conversions in its own ngspice run, beside the sweep's run and the DCO fit and as long in simulated time as the single run it replaced, as the slope of the running sum with its standard error (``tdc_offset_sigma_lsb``). The bench prints ``tdc_sum_uncertainty_lsb`` (the train's residue span plus 32 times that error) and the slope of the running sum in LSB a word with its standard error, ``tdc_sum_slope_lsb_per_word`` and ``tdc_sum_slope_sigma_lsb_per_word``, from a least-squares fit that removes the end residues.
     - ``test_measure.py`` (a known slope and its error from a synthetic ramp, a factor of 2, garbled input; the slope's error is about half the slope's scatter on loop-like tracks) and ``test_bench_measures.py`` (the offset's error from a known scatter and against ideal rings, both runs of the measurement in their own processes). The TDC-offset part alone gave 0.016 LSB a word at ff and 0.014 at tt, not 0.01, and a residue span of 2.5 and 1.8 LSB, so the row's own uncertainty is 3.0 and 2.3 LSB, above its limit of 2 (the TDC note, section "At the loop's step"); the loop runs of this release, with the static gate and both TDC counters, give 2.36, 2.44, 2.19 and 2.10 LSB at tt, ss, ff and tt with doubled wire loads, beside running sums of 1.94, 1.43, 1.90 and 1.01 LSB.
   * - T3, P11
     - A stop within a few attoseconds of stage 7's decision slips the single counter by a whole turn (one turn high at ss with doubled wire loads).
     - major
     - Counters on stages 3 and 7, both counts to the logic, each difference of T taken from one counter whose stage lay at least one LSB from its counting edge at both stops, and the word skipped and T reloaded where neither did.
     - The TDC has both counters, and ``rtl/tdc_decode.sv`` and ``measure.tdc_step`` decode them alike (``test_decode_matches_tdc_step_on_random_words``, 4000 words). The TDC bench starts the counters 22 turns apart, steps stops across the four counted edges in 0.1 ps (76 stops at tt, 80 at ss with doubled wire loads, no count off its phase word, no slip of either counter), forces a slip on the counter not read (every later difference right at tt and at ss with doubled wire loads), and counts the stops in ``tdc_wrap_errors``. ``make tdc-bisect`` bisected stage 7's decision at 7/8 and 15/0 to 0.09 fs at ss and ff with doubled wire loads, before and after: no slip, which does not resolve a window of attoseconds. The register write under offsets is fixed (2-fin enables, a longer write pulse): ten seeds of 15 mV at ss and ff read no word off and no illegal code, where five of ten failed at ff before. The decode does not clear a counter at its stage's other decision (7/8 for stage 7), where review found the slip: clearing both decisions skipped words in runs, and the logic bench failed six checks (failure note on the decode of both decisions), so that exposure stays a known weakness in the TDC note. The logic bench runs 214 simulations with the second counter, skipped words and slips of each counter with ``failures = 0``; in the four loop corners with both counters the running sum reads 1.94, 1.43, 1.90 and 1.01 LSB at tt, ss, ff and tt with doubled wire loads, and every loop row holds (loop note).
   * - T4
     - The static gate was held back on T2's figure, not on its own.
     - major
     - Land it once the running sum's slope can judge it, with the bisected enable in the gate bench.
     - The static gate is in the release. Buffer bench: both ``en`` edges bisected onto the first flop's decision (26 halvings) leave 49.91 and 49.81% at tt, 49.75 and 49.63% at ss, 49.80 and 49.72% at ff. Gate bench ``gate`` (DCO as transistors, ten seeds of 15 mV offsets): 46.88% at tt, 46.43% at ss, 45.06% at ff; ``runt`` is met, though each seed's bias starts from levels settled without offsets, so the ff figure is not yet a firm one. ``fault_gate_latch`` (the latch's clocks swapped) netlists the patched latch again in sign-off's copy, and the bisection judges each trial by the first flop's own output; on a patched copy at tt the bench reads 15.29% against 46.88% clean (``test_block_measures.py`` tests the flop's judgement). The first whole run had simulated the clean latch under the fault (failure note on the gate-latch fault). In the release that landed the gate, with one TDC counter, the loop rows held at every corner: running sum 1.71, 1.35, 1.22 and 1.42 LSB at tt, ss, ff and tt with doubled wire loads, slope 0.025, 0.010, 0.022 and -0.003 LSB a word (standard errors about 0.01), lock 7.5 to 8.4 ps (loop note).
   * - T5
     - Every deck starts the DCO from ``.ic``, so the start from rest is never shown.
     - major
     - The start from rest with the real loads at every corner in the blocks bench.
     - Not covered yet. It comes with the DCO's quiet bias and the noise bench, which change the same deck.
   * - T6, T7, T8, P12, P13
     - Added cycles reached the proportional path as a phase step, the walk after HOLD ran out of adds, one word beyond the unlock limit in LOCKED drove the fine code to its end, and the second-loss flags came at 4.05 periods.
     - major
     - The first usable word after a crossing only loads e[n-1]; a lone word beyond the unlock limit in LOCKED is set aside and a second one in a row only loads e[n-1]; a walk add is dropped on a conversion with ``valid`` low; the walk works out its adds from the first usable word and makes them on consecutive periods; the reference monitor flags on one still Gray count over a period that an add lengthened.
     - Logic bench, 192 simulations, ``failures = 0`` and no listed miss: the review's returns (ss with doubled wire loads at N = 12, 0.8% fast, and N = 16; tt, N = 16, 0.3% fast with the 64th edge 3.0 to 3.5 ns after ``fb``), returns 1% fast at N = 16, two of them with the walk's first word 38 and 55 LSB so that it goes round a whole turn (19 and 17 adds, ending at 13 and -7 LSB), a counter slip of 16 LSB in LOCKED, the 0.4 ns phase step and the second losses (3.05 to 3.99 periods). ``loop_filter_tb`` covers the set-aside and the prime, ``logic_preset_tb`` that a lone large word still reaches the filter in the preset start of the loop run, and ``sequencer_walk_tb`` the walk against a drifting phase model at N = 12 and 16. A second loss during the walk's run of consecutive adds (``reacquire_loss_in_walk``) flagged at 4.05 periods, because the add that reached the divider just before the missing edge stretches a period; the reference monitor now marks the periods that an add lengthens and flags on one still Gray count over such a period, and the case flags at 3.05 periods. ``ref_monitor_stretch_tb`` checks that rule at N = 12 and 16 with the DCO 1.3% slow, on frequency and 1.3% fast, and that a live reference never raises it. A crossing now ends on the edge that finds the Gray count stopped, and none starts while it stays stopped: in the ``stop_in_crossing`` cases at N = 16 and 12 the reference stops as a crossing in LOCKED begins, 3 cycles are added after the missing edge against 15 and 11 before, and every case checks ``no_add_once_stopped``; the flag comes at 2.15 and 2.17 periods either way, since it rises on that edge at the latest (logic bench note). With the two TDC counters the bench runs 214 simulations with ``failures = 0`` and no listed miss.
   * - T9, P14
     - Faults run after the benches, so CI takes the longest bench plus the longest fault bench, and the 100-minute budget rested on a blocks bench that nothing yet made short.
     - major
     - CI's budget is 100 minutes with every bench and fault, and the blocks bench must come down to 15 minutes before the fine-polarity fault joins.
     - Not met. In this release's whole sign-off run (63 minutes on eight cores) the blocks bench took 22 to 47 minutes of one core a point, ff the longest with the TDC's mismatch seeds, and 47 to 55 minutes of wall time, so the fine-polarity fault's rerun would take the run past 100 minutes, so ``fault_fine_polarity`` and ``review_bench_cost`` stay in ``signoff/pending``.
   * - T10
     - The logic bench ran its 178 simulations one after another and timed out beside the loop runs, and the fourth loop corner waited for its slot.
     - major
     - The logic bench's cases run on four workers (``LOGIC_JOBS``), each Icarus run single-threaded in its own folder, at nice 5, below the loop runs and above the block points, as the gate bench is; ``.ci/run`` starts all fourteen bench runs at once, so no loop corner waits.
     - ``test_logic_bench.py`` (results in case order whatever the completion order, a case that cannot run counted as a failure). A sign-off run with the bench at nice 10 beside eighteen block runs at the same priority failed ``logic_bench``; the part of its output kept does not say why, and the priorities point to the time-out (failure note on the starved bench). At nice 5, beside four busy processes at normal priority and eighteen at nice 10, the bench took 2.6 minutes (251 s of CPU).
