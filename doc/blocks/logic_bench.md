# Logic bench

The logic bench runs the RTL of `adpll_logic` in Icarus under cocotb and closes its loops around an event-level plant written in Python (`model/plant.py`). The plant stands in for the DCO, the divider, the TDC and the reference, and drives `clk_dig`, `ref_clk` and the TDC word. A 20 MHz `pclk` carries the register bus. Every case starts from power-on, is self-checking and is limited by simulated time, and the bench prints every failed check by name. A check that fails and stays in the bench is a listed miss, with its reason in `tests/cases/logic_misses.toml`.

## Plant

The DCO period is linear in the switched-in capacitance of both banks:

    T(band, fine) = t_top + t_band (255 - band) + t_fine (63 - fine)

The fine code is the count of ones in the `fine` thermometer. A fitted plant takes four figures of a corner and sets t_top = 1 / f(255, 63), t_fine = fine LSB / (4 GHz)^2 and t_band from f(0, 0). Options reverse the fine polarity (fine taken as 63 - fine), add a drift (a fractional frequency change per second over a chosen interval, T divided by 1 + drift) and stop the ring from ever starting.

The divider counts N = 2 (6 + p_sel) + s DCO cycles from each `fb` edge, taking `p_sel` and `s` at that edge. `clk_dig` rises ceil(N/2) cycles after `fb` and falls one cycle later. The codes are read 1 ps after each `clk_dig` rise and hold from that rise on, so the period changes on the DCO cycle at which the logic's registers change.

The TDC is a ring of 16 positions a turn with LSB t_lsb, running while exactly one of its two edges has arrived since the last clear. The reference reaches it through a delay of 14 LSB, so the feedback comes first at the set point of 15 LSB. The running phase T is never reset, and a word is a Johnson-coded position on `phase[15:0]`, the stage 7 count on `count[4:0]` (turns of T) and the stage 3 count on `stage3_count[4:0]` (turns of T + 4), with `early` high when `fb` came first. Each counter adds its own offset in turns. The stage 3 counter starts 19 turns from stage 7, and a stop within 0.02 LSB of a counter's edge (T a whole turn for stage 7, 12 LSB past one for stage 3) adds a turn to that counter, which it keeps. A case can widen that window, limit it to one counter, or ask for a jump: at the next stop after one on a counter's edge (position 15 or 0, or 11 or 12) the ring is moved on to the other counter's edge, so neither counter qualifies at both stops and the logic skips the word. After the later edge, `valid` rises after `valid_delay`, the word is written two thirds of the way to `ready` and `ready` rises after `ready_delay`. The clear ends `clear_delay` after the `clk_dig` rise. It drops `valid` and `ready`, stops a ring that holds one edge, and cancels a conversion whose flags have not risen yet, so an edge inside the clear is lost. The reference runs at 250 MHz and can stop after any edge and restart at a chosen phase of the original grid.

### Dead zone

The three TDC delays of every plant of the bench come from the TDC bench at the plant's corner (TDC note, Results), as three keys of its entry in `tests/cases/plants.toml`:

- `tdc_edge_to_valid_ps`, the later pin edge to `valid` at most. The bench takes it with the feedback first, so it holds the reference path, and `valid_delay` is this time less the plant's reference delay;
- `tdc_ready_delay_ps`, `valid` to `ready`, added to `valid_delay` to give `ready_delay`;
- `tdc_clear_to_valid_ps`, `clear` to the fall of `valid` at least, which we take as `clear_delay`, the end of the clear.

A reference pin edge from ref_delay + ready_delay before a `clk_dig` rise to clear_delay - ref_delay after it gives no usable word, and `dead_zone()` gives those two times. An edge before the window is ready at the rise, and one after it reaches the ring after the clear and opens the next conversion, reference first. `from_figures()` takes the three keys together or none. Without them the plant keeps its fixed delays (0.1 ns to `valid`, 0.4 ns to `ready`, a clear of 30 ps), a zone of 0.43 ns at every corner. The bench refuses a plant of its own list without them, and bench `blocks` passes its cold starts the three figures of its own TDC run at the corner.

| plant | TDC timing of | `valid_delay` (ns) | `ready_delay` (ns) | `clear_delay` (ns) | dead zone at the pins, from `clk_dig` (ns) | width (ns) |
|---|---|---|---|---|---|---|
| `tt` and the plants that cannot be calibrated | tt | 0.097 | 0.496 | 0.114 | -0.656 to -0.046 | 0.610 |
| `ss_wire2x` | ss, doubled wire loads | 0.220 | 1.079 | 0.219 | -1.373 to -0.075 | 1.298 |
| `ff`, `range_wide` | ff | 0.062 | 0.337 | 0.084 | -0.461 to -0.040 | 0.421 |
| `gain_low` | ss, doubled wire loads | 0.161 | 1.020 | 0.219 | -1.373 to -0.134 | 1.239 |
| `gain_high` | ff | 0.087 | 0.362 | 0.084 | -0.461 to -0.015 | 0.446 |
| `range_narrow` | ss | 0.142 | 0.735 | 0.159 | -0.956 to -0.062 | 0.894 |

The ready part of the zone matches the TDC note's reading of about 0.7 ns before `clk_dig` at tt (0.66 ns here). The end of the zone depends on how long the clear holds the flags, and the TDC bench gives no figure for that. Read from the netlist, the reset pulse ends before `valid` falls, so the zone may end up to about 0.1 ns earlier than we take it. No run has measured it.

| plant | band 0, fine 0 (GHz) | band 255, fine 63 (GHz) | fine LSB at 4 GHz (MHz) | TDC LSB (ps) | product at N = 12 and 16 |
|---|---|---|---|---|---|
| `tt` | 2.192 | 6.226 | 0.607 | 11.45 | 0.040, 0.053 |
| `ss_wire2x` | 1.843 | 4.552 | 0.703 | 21.0 (estimate) | 0.025, 0.034 |
| `ff` | 2.375 | 8.236 | 0.591 | 8.85 | 0.050, 0.067 |
| `gain_low` | 1.843 | 4.552 | 0.473 | 25.2 | 0.014, 0.019 |
| `gain_high` | 2.375 | 8.236 | 0.844 | 7.08 | 0.089, 0.119 |
| `range_narrow` | 2.85 | 4.10 | 0.703 | 15.8 | 0.033, 0.045 |
| `range_wide` | 1.754 | 9.88 | 0.591 | 8.85 | 0.050, 0.067 |

The first three rows are the schematic figures of the DCO and TDC benches (tt, ss with doubled wire loads, ff). The others reach about 20% beyond them on the gains and on the ends of the range. The product is N t_fine / t_lsb, the TDC LSB per reference cycle per fine LSB that gain calibration measures. Three more plants cannot be calibrated: `tt_fine_reversed`, `top_short` (band 255 at 3.80 GHz) and `bottom_high` (band 0 at 3.20 GHz). `tt_dead` never starts. The fit gives band 178 for 4.0 GHz at tt, 231 at ss with doubled wire loads and 145 at ff, the bands the DCO bench finds nearest 4.0 GHz.

`target_band(n)` gives the band just below the target at fine 32, where the search must end. `start_band(n)` gives that band or the next one up, whichever period at fine 32 lies nearer the target's, and `target_fine(band, n)` the fine code, as a real number, at which a band reaches the target. `fit()` and `from_figures()` build a plant from a corner's figures, and `cold_start(plant_figures, n)` in `benches/logic` runs one cold start around it. It returns the cold-start time, the normalisation factor, the measured and true products, the band and fine code, and the failed checks.

## Cases

| case | plant, N | checks |
|---|---|---|
| `cold_*` | tt at N = 12 to 16; ss with doubled wire loads, ff, narrow and wide range at 12 and 16; low gain at 12, high gain at 16 | lock flag within 10 us of reset release, gate closed before the lock flag and raised only with it, band at the end of the search equal to the band just below the target at fine 32, ACQUIRE started in the plant's `start_band` within 2 fine units of its `target_fine`, no CAL_FAIL, every feedback edge within 4 LSB of the set point for 0.5 us after the flag, lock held, fine code off both ends, product within 10% of the plant's, factor times product within 10% of `GAIN_NOMINAL` |
| `search_ff_n12_phase*` | ff, 12 | the cold-start checks, with the reference's first edge at eight phases over one period and the ring at eight starting residues |
| `search_ss_wire2x_*`, `search_ff_n12_phase00` to `search_ff_n16_phase15` | ss with doubled wire loads and ff, 12 and 16 | band search and calibration only, with the reference's first edge at sixteen phases 0.25 ns apart, finer than the dead zone at both corners, and the ring at sixteen residues: the band at the end of the search, the code that ACQUIRE starts from, no CAL_FAIL and the gate closed; each case stops at ACQUIRE |
| `fail_fine_reversed`, `fail_no_band_high`, `fail_no_band_low` | reversed fine bank at 14, no band up to 4.0 GHz at 16, none down to 3.0 GHz at 12 | state CAL_FAIL within 20 us, `cal_fail` and STATUS.cal_fail high, gate never open, no lock flag |
| `dco_dead` | ring that never starts, 14 | after 6 us `cal_fail` high, STATUS.watchdog and STATUS.cal_fail set, gate low, and a bus write and read still complete |
| `ref_lost`, `ref_lost_after_kick` | tt, 14 | the second moves the reference 5 LSB later one edge before the stop, so the filter takes a large error on the edge of the first missing conversion, and checks that the filter's code at the flag differs from the code in force at the first missing edge; then for both, reference stopped in LOCKED: the loss checks below; the reference returns at phase 0.3 and is stopped again 8 periods after ACQUIRE is seen: back to HOLD within 8 periods with the same code, `lor` within 4 periods of that second missing edge, and no state of the start-up sequence visited; then a third return and the return checks |
| `hold_return_phase*` | tt, 14 | reference stopped for 300 ns in LOCKED and restarted at eight phases of the grid: the loss and return checks |
| `hold_fast_*`, `hold_slow_*` with a time in ps | tt, 12 and 16 | reference stopped in LOCKED, the DCO 0.1, 0.3 and 0.6% fast or slow in HOLD (a drift over 100 ns), and the first returning edge 0.4, 1.2, 1.7 or 2.1 ns after a feedback edge: before the dead zone, early in it, in its middle and just after it; the loss and return checks |
| `hold_fast_0p1pct_n16_phase0p1`, `hold_slow_0p4pct_n16` | tt, 16 | DCO 0.1% fast returning at phase 0.1 of the grid, and 0.4% slow, whose target needs fine 67 in the held band, returning at 0.3; the loss and return checks |
| `hold_fast_*_edge64_*` | tt and ss with doubled wire loads, 16 and 12 | DCO 0.1 and 0.3% fast, with the 64th returning edge placed 1.35 or 1.40 ns after its feedback edge, as the feedback runs in HOLD; the loss and return checks |
| `hold_fast_0p8pct_ss_wire2x_*_edge64_*` | ss with doubled wire loads, 12 and 16 | DCO 0.8% fast in HOLD, the 64th returning edge placed 2.4 or 2.5 ns after its feedback edge at N = 12 and 0.2 ns at N = 16, where a crossing with the filter running brings the phase in from about -32 LSB; the loss and return checks |
| `hold_fast_0p3pct_tt_n16_edge64_*`, `hold_fast_1pct_tt_n16_edge64_*` | tt, 16 | DCO 0.3% fast with the 64th returning edge placed 3.0 to 3.5 ns after its feedback edge in steps of 0.1 ns, and 1% fast at 3.0, 2.1 and 1.9 ns; at 2.1 and 1.9 ns the walk's first word is 38 and 55 LSB, just past its window, so it goes round a whole turn of added cycles against the drift; the loss and return checks |
| `unlock_loss_kick*` | tt, 14 | a phase jump of 40, 60, 80 or -60 LSB in LOCKED, then the reference stopped 2 to 8 periods after ACQUIRE is seen: ACQUIRE within 16 periods of the jump, the loss checks, no NO_REF or other start-up state, then the return checks |
| `phase_step_early_400ps_n16` | tt, 16 | the reference stepped 0.40 ns early in LOCKED and present throughout: ACQUIRE within 16 periods, `lor` never raised, no HOLD, lock again with every feedback edge within 4 LSB for 0.5 us, fine code never at an end from the step on, no start-up state |
| `slip_locked_n16` | tt, 16 | the TDC ring advanced by 16 LSB between two conversions in LOCKED, so exactly one word reads a turn high (a counter slip): lock and LOCKED held for 0.5 us, every feedback edge within 2 LSB, the fine code within 4 units of its value before the slip (a filter that takes the word moves it about 18), fine code never at an end, no start-up state |
| `edge_slip_stage7_*`, `edge_slip_stage3_*` | tt, 16; ss with doubled wire loads and ff, 12 | in LOCKED for 1 us, every stop within 0.45 LSB of stage 7's edge (or stage 3's) slips that counter a turn: at least 3 slips made, lock and LOCKED held, every error into the filter within 8 LSB (a slipped count that reached a word reads about 16 off), every feedback edge within 2 LSB, no start-up state |
| `jump_search_*`, `jump_gain_*`, `jump_acquire_*`, `jump_locked_*` | tt, 16; ss with doubled wire loads and ff, 12 | three jumps of the ring from one counter's edge to the other's, 40 periods apart, in BAND_SEARCH, GAIN_CAL, ACQUIRE or LOCKED: all three made and a `word_skipped` for each; in the first three the cold-start checks (search band, start code, lock within 10 us, phase after lock) and the measured product; in LOCKED lock held, feedback within 2 LSB and the fine code within 4 units for 0.5 us |
| `drift_up_jumps_n16`, `drift_down_jumps_n13` | tt, 16 and 13 | as `drift_up_n16` and `drift_down_n13`, with a jump armed every 8 periods through the drift: at least 40 jumps, a skipped word for each, and the drift checks; the skipped words that fall within two periods of a band step are counted as a figure |
| `stop_in_crossing_tt_n16`, `stop_in_crossing_tt_n12` | tt, 16 and 12 | the reference moved 1.65 ns later in LOCKED, into the dead zone, and stopped on the edge at which the crossing that follows has begun: the loss checks, no start-up state, and no cycle added on an edge whose decision was taken with the Gray count stopped (`no_add_once_stopped`, also part of the loss checks of every case); the adds after the missing edge are counted as a figure |
| `reacquire_loss_after_clk`, `reacquire_loss_in_walk` | tt, 16 | reference stopped in LOCKED, the 64th returning edge placed 50 ps after `clk_dig` (1.8 ns after `fb` in the second, so that the stop falls in the walk's run of consecutive adds), and the reference stopped in the ACQUIRE that follows on the first edge due within 0.1 ns after a `clk_dig` rise: that edge found within 16 periods, `lor` within 4 periods of it, HOLD with the code of the first loss, then the return checks |
| `reacquire_loss_slow_*` | tt, 12 and 16 | as `reacquire_loss_after_clk`, with the DCO slow in HOLD (a drift over 100 ns) by 1.3% and 1.9% at both N, 1% at N = 16 and 0.8% at N = 12, and each return placed so that the stop falls in a period that no add lengthened: the DCO still at least three quarters of its step slow at the stop, `lor` within 4 periods of the missing edge, HOLD with the code of the first loss; at 1% and 0.8% then the return checks, while 1.3% and 1.9% lie past the re-acquisition's reach and make no third return |
| `double_timeout_n16` | tt, 16 | reference stopped in LOCKED and the DCO 1.6% slow in HOLD, beyond the 1.26% that the held band, two bands up and the fine range reach: STATUS bit 10 (`relock_fail`) clear at the first lock, the loss checks, two ACQUIRE runs of 4095 clk_dig cycles within 4 with HOLD and the held code between them, then BAND_SEARCH with no other start-up state, the band unchanged while the gate is still open (at most two cycles), STATUS bit 10 set, the cold-start checks of a new lock on the offset plant, and bit 10 still set after it |
| `drift_up_n16`, `drift_down_n13` | tt | DCO drifting by +1% (and -1%) over 5 us after lock: lock flag held, at least one band step, all steps by one band in one direction at least 64 cycles apart, fine code never at an end, phase within 8 LSB, and over the 32 feedback edges after each band step the phase within 2 LSB of the edge before it |
| `registers` | tt, 14 then 12 | while LOCKED: N = 11 and 17, writes of PRESET_BAND, PRESET_FINE, ALPHA, RHO, GAIN_NOMINAL and LOCK_LIMITS, and writes to STATUS, CODE, GAIN and an unknown address are each refused with `pslverr`, set STATUS.error, leave the register unchanged and the loop locked, and the flag clears; a write of N = 12 is taken, closes the gate, restarts the band search and locks again within 10 us with the gate opened only on the lock flag; with CONTROL.run low, PRESET_BAND above 255, PRESET_FINE above 16 bits, ALPHA and RHO above 20 bits and N = 11 and 17 are refused and a valid PRESET_BAND is taken |
| `reset` | tt, 16 | unknown (X or Z) bits of every output of `adpll_logic`, counted in reset and 40 periods after release, first without `por` from time 0 and then after a `por` pulse |

The recovery cases (every case from `ref_lost` to `double_timeout_n16`) share three groups of checks:

- Loss: `lor` within 4 periods of the first missing edge, and for a loss in LOCKED, where the last usable word lay near the set point, by the second `clk_dig` rise after that edge (two conversions, 1.5 periods); HOLD with the band and fine code in force when the missing edge was due at the ring, the code frozen, the gate open and lock low; and from the missing edge on, no cycle added on an edge whose decision was taken with the Gray count already stopped (`no_add_once_stopped`).
- Return: ACQUIRE from 63 to 71 periods after the first returning edge, which is 64 edges with up to 8 periods for the synchroniser and the registers behind it (a return that counted usable words waits far longer with its edges in the dead zone); every band in that ACQUIRE within two of the held band; lock within 10 us of the return; every feedback edge within 4 LSB of the set point for 0.5 us after it; fine code never at an end from the return on.
- Throughout, from the first lock: `gate_en` high in every cycle from its first rise and with no falling edge (to the second time-out in `double_timeout_n16`), `lock` high exactly in the cycles whose state is LOCKED, and the output within 2% of N times the reference in every cycle with the gate open and lock low. The output frequency is the plant's DCO frequency at the codes in force, with the step applied, and its largest error over the case is the case's `recovery_freq_error_pct`.

The bench prints `failures`, the failed checks that are not listed misses, `listed_misses`, the listed checks that fail, `reset_unknowns`, `recovery_freq_error_pct`, the largest over every recovery case, and for every cold start its time, factor and product. Each case's line gives its checks passed, with the flag delay, the time to lock again and the frequency error where it has them. The last line gives the simulations, the CPU of the bench and its simulators, and the wall time. A case that returns early for want of a lock adds a failed check named `reached`, so checks that could not run are never counted as passed. A simulator that fails to build or run, or a case that stops on an exception, ends the bench with a non-zero exit. `python3 benches/characterise.py logic --rtl FOLDER` runs the bench on the RTL in another folder.

## Listed misses

Each entry of `tests/cases/logic_misses.toml` names one check as the bench prints it and gives its reason. The bench prints every listed check with its state (misses or passes), its detail and the reason, and leaves it out of `failures`. A listed name that no case makes counts as a failure, so the list cannot outlive its checks. No check that the planted hold fault trips may go on it. The list is empty in this release.

The plant has its own tests in `tests/test_plant.py`: the corner ends and the fine LSB of the fit, the band of 4.0 GHz at each corner, the nearer of two bands in both orders and at band 255, the fine crossing in both bank polarities, the reversed bank and the drift, the divider's modulus and `clk_dig` timing for N = 13, the word for a known interval in both edge orders, T modulo 512, `ready` with the later edge 0.54 ns and 0.34 ns before `clk_dig`, a missing reference giving `valid` low while the ring keeps its count, and garbled figures, which must fail. For the dead zone they check the delays and the zone that tt's TDC figures give, the width at tt, ss with doubled wire loads and ff, a zone of 1.05 ns on an exact plant with an edge 5 ps inside and 5 ps outside each end (unusable inside, usable outside), and a missing, negative, garbled or impossible TDC figure. `tests/test_logic_bench.py` covers the case list (the returns after a frequency step in both signs at four phases, the 64th-edge returns, the slow second losses at N = 12 and 16, search phases finer than the dead zone), the DCO's frequency offset at the stop in both signs and with garbled inputs, a plant without its dead zone, the runner's counting and its failures, the listed misses (counted apart, printed passing, a stale name failing, garbled lists), the largest frequency error in both orders and with a case unmeasured, and the reset test, the dead DCO and a cold start on the project RTL.

## Results

Run: `LOGIC_JOBS=1 nice -n 5 python3 benches/characterise.py logic` on the RTL of this release (the walk that works out its adds and makes them on consecutive periods, and the reference monitor that flags on one still count over a lengthened period and synchronises the Gray count with its second flop on the falling edge), Icarus 13 and cocotb 2.1.0: 198 simulations on 1 worker in 4.7 minutes of wall time and 282 s of CPU, on a host of eight cores shared with other simulations. Every figure comes from the RTL closed around the event-level plant.

The two-counter decode was run on the whole bench afterwards: `SIGNOFF_DIR=/tmp/logic2c/full LOGIC_JOBS=2 nice -n 5 python3 benches/characterise.py logic` gave 214 simulations on 2 workers, `failures` = 0, `listed_misses` = 0 and `reset_unknowns` = 0, in 436 s of CPU and 3.6 minutes of wall time, with the crossing that ends on the stopped count. Every case now runs with the stage 3 counter 19 turns from stage 7 and the 0.02 LSB slip window. The sixteen new cases reached what they aimed at, and the slip and jump cases made every slip and jump (at least 3 slips, 3 jumps and a skipped word for each), and the jump cases in calibration measured the product of their corner as the cold starts do (0.0247 at ss with doubled wire loads, N = 12, and 0.0490 at ff, N = 12). The figures below are those of the release before, with its 198 simulations, and were not taken again.

| figure | value |
|---|---|
| `reset_unknowns` | 0 |
| `failures` | 0 |
| `listed_misses` | 0 |
| `recovery_freq_error_pct` | 1.902 (`reacquire_loss_slow_1p9pct_n12`, in HOLD with the DCO 1.9% slow) |
| checks passed | 3160 of 3160 |
| cold-start time, tt at N = 12 to 16 (us) | 7.00 to 7.74 |
| longest cold-start time (us) | 8.47 (ss with doubled wire loads, N = 16) |
| cold-start time over eight reference phases, ff at N = 12 (us) | 6.31 to 7.13 |
| band search and calibration to ACQUIRE over sixteen phases (us) | 6.87 to 8.17 at ss with doubled wire loads, 6.04 to 6.68 at ff |
| largest phase after a band step in the drifts, from the edge before it (LSB) | 0.42 (up), 0.81 (down) |

| cold start | time (us) | factor | product | plant's product | ACQUIRE from band, fine | largest phase in 0.5 us after lock (LSB) |
|---|---|---|---|---|---|---|
| tt, N = 12 | 7.21 | 1.349 | 0.0393 | 0.0398 | 106, 26 | 0.92 |
| tt, N = 14 | 7.02 | 1.143 | 0.0464 | 0.0464 | 147, 38 | 0.82 |
| tt, N = 16 | 7.69 | 1.011 | 0.0524 | 0.0530 | 178, 40 | 0.73 |
| ss with doubled wire loads, N = 12 | 7.74 | 2.147 | 0.0247 | 0.0251 | 166, 18 | 0.86 |
| ss with doubled wire loads, N = 16 | 8.47 | 1.573 | 0.0337 | 0.0335 | 232, 30 | 0.74 |
| ff, N = 12 | 6.31 | 1.073 | 0.0494 | 0.0501 | 74, 39 | 0.06 |
| ff, N = 16 | 7.65 | 0.798 | 0.0664 | 0.0668 | 146, 22 | 0.63 |
| low gain, N = 12 | 7.55 | 3.817 | 0.0139 | 0.0141 | 165, 52 | 1.60 |
| high gain, N = 16 | 7.73 | 0.449 | 0.1181 | 0.1192 | 146, 26 | 0.58 |
| narrow range, N = 12 | 7.16 | 1.618 | 0.0328 | 0.0334 | 39, 36 | 0.82 |
| narrow range, N = 16 | 8.07 | 1.186 | 0.0447 | 0.0445 | 243, 36 | 0.91 |
| wide range, N = 12 | 7.39 | 1.062 | 0.0499 | 0.0501 | 129, 20 | 0.65 |
| wide range, N = 16 | 8.15 | 0.797 | 0.0665 | 0.0668 | 174, 47 | 0.65 |

| recovery cases | simulations | checks failed | `lor` after the missing edge (periods) | lock after the return (us) | largest output error (%) |
|---|---|---|---|---|---|
| returns after a step, tt, four phases | 48 | 0 of 1152 | 1.50 | 0.58 to 1.67 | 0.61 |
| returns with the 64th edge 1.35 or 1.40 ns after fb | 16 | 0 of 384 | 1.50 | 0.94 to 1.47 | 0.31 |
| 0.1% fast at phase 0.1, 0.4% slow | 2 | 0 of 48 | 1.50 | 1.01, 1.53 | 0.39 |
| `hold_return_phase*` | 8 | 0 of 192 | 1.50 | 0.58 to 1.27 | 0.06 |
| `ref_lost`, `ref_lost_after_kick` | 2 | 0 of 57 | 1.50, 1.48; second loss 1.48, 1.48 | 1.00, 1.01 | 0.04 |
| `unlock_loss_kick*` | 4 | 0 of 100 | 1.45 to 2.74 | 0.57 to 1.13 | 0.05 |
| `phase_step_early_400ps_n16` | 1 | 0 of 19 | never raised | 0.93 after the step | 0.05 |
| `reacquire_loss_after_clk` | 1 | 0 of 29 | 1.50; second loss 2.99 | 0.61 | 0.02 |
| `reacquire_loss_in_walk` | 1 | 0 of 29 | 1.50; second loss 2.05 | 0.60 | 0.02 |
| `reacquire_loss_slow_*` | 6 | 0 of 160 | 1.50; second loss 3.00 to 3.05 | 1.65, 1.71 (1% and 0.8% slow) | 1.90 |
| 0.8% fast at ss with doubled wire loads, 64th edge late | 3 | 0 of 72 | 1.50 | 0.66 to 1.39 | 0.80 |
| 0.3% fast at tt, N = 16, 64th edge 3.0 to 3.5 ns after fb | 6 | 0 of 144 | 1.50 | 1.17 to 1.43 | 0.31 |
| 1% fast at tt, N = 16 | 3 | 0 of 72 | 1.50 | 1.64 to 1.72 | 1.01 |
| `slip_locked_n16` | 1 | 0 of 14 | | lock held | |
| `double_timeout_n16` | 1 | 0 of 34 | 1.50 | new lock 5.00 us after the search started | 1.62 |

No check failed.

- With the 1% fast DCO the returns at 2.1 and 1.9 ns give the walk a first word of 38 and 55 LSB. The walk made its lone add, measured a step of 19 LSB and a drift of 3.5 LSB a period, and went round the turn in 18 and 16 more adds on consecutive periods, ending at 13 and -7 LSB, inside the window: 19 and 17 adds in all. The walk of the release before, run on the same cases, spent its 15 adds four edges apart at about 8 LSB each and handed the filter a phase of 153 LSB at 2.1 ns. Both relock, in 1.71 and 1.72 us now against 1.83 and 1.89 us before, because the filter pulls in the residue and follows the DCO down a band either way. The bench measured the 64th edge 3.34 and 0.17 ns after the feedback edge before it, not where it was placed, since the crossings in HOLD move the feedback (the 3.0 ns case read 0.28 ns in the same way).
- `reacquire_loss_in_walk` stops the reference during the walk's run. The add that reached the divider on the `clk_dig` rise 0.05 ns before the missing edge was made on a good word and lengthens the next period by one DCO cycle, which put the flag of the second still Gray count at 4.05 periods. Marking that period and flagging on its still count brought the flag to 3.05 periods. Over returns placed every 0.05 ns from 0 to 3.95 ns in the same case, with neither change, 18 placements made the stop and 14 of them flagged at 4.05 to 4.06 periods. With the synchroniser's second flop on the falling edge, the return reaches ACQUIRE a period sooner and the stop falls at another phase of the walk, where it flags at 2.05 periods on the still count of a marked period. The exposure is a reference edge missing within one DCO period after the rise at which an add reached the divider, and it was the same for the walk that waited four edges between adds, whose stops never met it.
- The second losses of `ref_lost` and `ref_lost_after_kick` now flag at 1.48 periods, against 3.12 in the release before, on the two misses after a usable word near the set point. The return reaches ACQUIRE a period sooner, so their stops fall at another phase of the re-acquisition.
- The slow second losses flag at 3.00 to 3.05 periods, on the second still count. The DCO at the stop was within 0.01% of its step in HOLD in every case, so the plant carried the slow DCO through the re-acquisition. With the reference monitor of the release before, four of the six made the stop as placed and flagged at 4.02 (0.8% slow, N = 12), 4.03 and 4.05 (1.3% slow, N = 16 and 12) and 4.07 periods (1.9% slow, N = 16); the other two reached ACQUIRE at another phase and found no edge within 0.1 ns after a `clk_dig` rise. Over returns placed every 0.1 ns from 0 to 3.9 ns at N = 12 and 16, with the DCO 0.8% (N = 12 only), 1%, 1.2%, 1.9% and 2% slow, and every 0.2 ns at 1.3%, 67 of 400 placements made the stop, and all flagged at 2.06 to 3.06 periods.
- The same sweeps show the re-acquisition's reach with the DCO slow. At N = 12 no return relocked at 1.2% or 1.3% slow, and at 1% slow every one relocked but the fine code reached 63. At N = 16 the returns relocked at 1.2% slow with the fine code at 63, and at 1% slow with every check passed. That is the designed two-band reach (0.99% from the held fine code at N = 12), so the cases past it make no third return.
- The cold starts also walk this way after the calibration, and their times moved by up to 0.35 us (low gain, N = 12, 7.90 to 7.55 us). The longest is 8.47 us, at ss with doubled wire loads and N = 16.

We also tried, again, the rule that a crossing adds no cycle while the gate is open and the Gray count has stopped, on a copy with the count's stop wired to the sequencer. In the release before it gave three failed checks: `reacquire_loss_after_clk.edge_after_clk` and `.reached`, because the changed phase left no reference edge within 0.1 ns after a `clk_dig` rise in the first 16 periods of ACQUIRE, and a listed name that no case then made. With the walk of this release, before the reference monitor marked the lengthened periods, the stop was found, but it fell in the walk's run and flagged at 4.05 periods. The rule cannot move the flag. The flag rises on the edge that finds the count stopped, so an add after it changes nothing, and the adds that delay the flag come while the count still moves. What the rule changes is the phase that the feedback carries through HOLD, since a crossing under way at the loss then stops early, and with it every phase of the return that the case was placed for. The rule was not kept, and it would need the stop signal through `adpll_logic` as well. This release builds it in the form that ends a crossing on the stopped count, with the stop wired from `ref_monitor` to the sequencer. It does not move the flag, as above, but it keeps a crossing under way at the loss from carrying the held phase round most of a period. The RTL before it passes every case but the two `stop_in_crossing` cases, which fail `no_add_once_stopped` with 15 and 11 cycles added after the missing edge against 3.

Every band search over the sixteen phases ended in the band below the target, and each ACQUIRE started from the band nearer the target. In the double time-out both re-acquisitions stayed within two bands of the held band and timed out after 4096 cycles each. The band search that followed waited for the gate to close and ended in band 181, the new lock came 5.00 us after the search started, and `relock_fail` stayed set through it. The largest output error with the gate open outside that case, the 1% returns and the slow second losses was 0.61%, at 0.6% fast.

The same cases on the RTL before the recovery paths (the project's `rtl/`, with the bench as it stood before the return window was widened to 8 periods and before the double time-out's search was read after the gate closed) failed 166 checks. Of the 66 returns after a step, 24 whose edges met the dead zone were still in HOLD 10 us after the return, and 12 stayed in ACQUIRE with the fine code at an end of its range and the band never stepped. Eight band searches at ss with doubled wire loads ended one band high, every loss after a loss of lock went to NO_REF with the gate closed and no `lor`, the double time-out stayed in HOLD, and a second loss in a re-acquisition took 4.48 to 5.05 periods to flag.

The planted fault `fault_hold_code` (tests/faults/hold_code.patch) was rewritten for the code hold of this release: both lines that take the history take `code_in`. Applied by hand to a copy before the patch was rewritten, it gave `failures` = 53, among them `held_code` in 46 cases (`ref_lost_after_kick` among them), `second_loss_code` in three and the held code between the time-outs, in 417 s of CPU. In the whole sign-off run the rewritten patch was caught (`faults` 1 of 1, 427 s). On this release's RTL the patch, applied with `patch -p1` to a copy of `rtl/` and run with `LOGIC_JOBS=1 nice -n 5 python3 benches/characterise.py logic --rtl FOLDER`, gave `failures` = 63 in 281 s of CPU and 4.7 minutes on 1 worker: `held_code` in 58 cases, `second_loss_code` in four and the held code between the time-outs. None of the checks it trips is a listed miss, and the list is empty.

## Known weaknesses

- The plant takes the divider's modulus at `fb` and places `clk_dig` at ceil(N/2) cycles of it. The divider reads `p_sel` and `s` only after the `clk_dig` rise that changes them, so at odd N an add lengthens the plant's next `clk_dig` period rather than the one the divider lengthens, and at N = 14 and 15 the plant's `clk_dig` comes one DCO cycle earlier than the divider note's table. Every recovery case is at even N, where the two agree, so the reference monitor's rule on lengthened periods is checked here at even N only.
- The plant's DCO has no phase noise and its band steps are uniform, so the band search and the band step in LOCKED never see the uneven steps of the binary bank (up to 0.92% at ff).
- The TDC delays are fixed at each corner, and the ring has no mismatch between positions. The end of the clear is taken at the fall of `valid`, which the TDC bench gives, not at the end of its reset pulse, which it does not.
- A frequency step in HOLD is a ramp over 100 ns with the codes frozen. The plant has no slower drift during a return.
- The DCO starts 10 ns after power-on with the bias already enabled. The bias wait is not checked against a real settling time.
- The hold-code check compares the held code with the code in force at the first missing edge. Only `ref_lost_after_kick` is built so that this differs from the filter's code at the flag. A hold that is one edge late in other ways would need its own case.
- The grid phase of a return (`return_phase`) sets where the reference lands against the feedback only through the history of the case. `hold_fast_0p1pct_n16_phase0p1` lands 0.44 ns after `fb` and its 64 edges never meet the dead zone. The cases that must meet it place the returning edge against the feedback instead.
