# Logic bench

The logic bench runs the RTL of `adpll_logic` in Icarus under cocotb and closes its loops around an event-level plant written in Python (`model/plant.py`). The plant stands in for the DCO, the divider, the TDC and the reference, and drives `clk_dig`, `ref_clk` and the TDC word. A 20 MHz `pclk` carries the register bus. Every case starts from power-on, is self-checking and is limited by simulated time, and the bench prints every failed check by name.

## Plant

The DCO period is linear in the switched-in capacitance of both banks:

    T(band, fine) = t_top + t_band (255 - band) + t_fine (63 - fine)

The fine code is the count of ones in the `fine` thermometer. A fitted plant takes four figures of a corner and sets t_top = 1 / f(255, 63), t_fine = fine LSB / (4 GHz)^2 and t_band from f(0, 0). Options reverse the fine polarity (fine taken as 63 - fine), add a drift (a fractional frequency change per second over a chosen interval, T divided by 1 + drift) and stop the ring from ever starting.

The divider counts N = 2 (6 + p_sel) + s DCO cycles from each `fb` edge, taking `p_sel` and `s` at that edge. `clk_dig` rises ceil(N/2) cycles after `fb` and falls one cycle later. The codes are read 1 ps after each `clk_dig` rise and hold from that rise on, so the period changes on the DCO cycle at which the logic's registers change.

The TDC is a ring of 16 positions a turn with LSB t_lsb, running while exactly one of its two edges has arrived since the last clear. The reference reaches it through a delay of 14 LSB, so the feedback comes first at the set point of 15 LSB. The running phase T is never reset, and a word is T modulo 512 as `count[4:0]` and a Johnson-coded position on `phase[15:0]`, with `early` high when `fb` came first. After the later edge, `valid` rises at 0.1 ns, the word is written at 0.3 ns and `ready` rises at 0.4 ns. The clear ends 30 ps after the `clk_dig` rise. It drops `valid` and `ready`, stops a ring that holds one edge, and cancels a conversion whose flags have not risen yet, so an edge inside the clear is lost. The reference runs at 250 MHz and can stop after any edge and restart at a chosen phase of the original grid.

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
| `fail_fine_reversed`, `fail_no_band_high`, `fail_no_band_low` | reversed fine bank at 14, no band up to 4.0 GHz at 16, none down to 3.0 GHz at 12 | state CAL_FAIL within 20 us, `cal_fail` and STATUS.cal_fail high, gate never open, no lock flag |
| `dco_dead` | ring that never starts, 14 | after 6 us `cal_fail` high, STATUS.watchdog and STATUS.cal_fail set, gate low, and a bus write and read still complete |
| `ref_lost`, `ref_lost_after_kick` | tt, 14 | the second moves the reference 5 LSB later one edge before the stop, so the filter takes a large error on the edge of the first missing conversion, and checks that the filter's code at the flag differs from the code in force at the first missing edge; then for both, reference stopped in LOCKED: `lor` within 4 periods of the first missing edge, HOLD with the band and fine code in force at that edge, code frozen, gate open, lock low; the reference returns at phase 0.3 and is stopped again 8 periods after ACQUIRE is seen: back to HOLD within 8 periods with the same code, and no state of the start-up sequence visited |
| `hold_return_phase*` | tt, 14 | reference stopped for 300 ns in LOCKED and restarted at eight phases over one period: lock flag again within 10 us, every feedback edge within 4 LSB for 0.5 us after it, fine code never at an end, no state of the start-up sequence visited |
| `drift_up_n16`, `drift_down_n13` | tt | DCO drifting by +1% (and -1%) over 5 us after lock: lock flag held, at least one band step, all steps by one band in one direction at least 64 cycles apart, fine code never at an end, phase within 8 LSB, and over the 32 feedback edges after each band step the phase within 2 LSB of the edge before it |
| `registers` | tt, 14 then 12 | while LOCKED: N = 11 and 17, writes of PRESET_BAND, PRESET_FINE, ALPHA, RHO, GAIN_NOMINAL and LOCK_LIMITS, and writes to STATUS, CODE, GAIN and an unknown address are each refused with `pslverr`, set STATUS.error, leave the register unchanged and the loop locked, and the flag clears; a write of N = 12 is taken, closes the gate, restarts the band search and locks again within 10 us with the gate opened only on the lock flag; with CONTROL.run low, PRESET_BAND above 255, PRESET_FINE above 16 bits, ALPHA and RHO above 20 bits and N = 11 and 17 are refused and a valid PRESET_BAND is taken |
| `reset` | tt, 16 | unknown (X or Z) bits of every output of `adpll_logic`, counted in reset and 40 periods after release, first without `por` from time 0 and then after a `por` pulse |

The bench prints `failures` (failed checks over all cases) and `reset_unknowns`, and for every cold start its time, factor and product. A case that returns early for want of a lock adds a failed check named `reached`, so checks that could not run are never counted as passed. A simulator that fails to build or run, or a case that stops on an exception, ends the bench with a non-zero exit.

The plant has its own tests in `tests/test_plant.py`: the corner ends and the fine LSB of the fit, the band of 4.0 GHz at each corner, the nearer of two bands in both orders and at band 255, the fine crossing in both bank polarities, the reversed bank and the drift, the divider's modulus and `clk_dig` timing for N = 13, the word for a known interval in both edge orders, T modulo 512, `ready` with the later edge 0.54 ns and 0.34 ns before `clk_dig`, a missing reference giving `valid` low while the ring keeps its count, and garbled figures, which must fail. `tests/test_logic_bench.py` covers the case list (with a reference loss after a phase kick), the runner's counting and its failures, the reset test and the dead DCO on the project RTL.

## Results

Run: `python3 benches/characterise.py logic` on the RTL of this branch (Icarus 13, cocotb 2.1.0), 41 simulations in 2.5 minutes of wall time and 148 s of CPU on one core. Every figure comes from the RTL closed around the model.

| figure | value |
|---|---|
| `reset_unknowns` | 0 |
| `failures` | 0 |
| cold-start time, tt at N = 12 to 16 (us) | 6.25 to 7.33 |
| longest cold-start time (us) | 8.01 (ss with doubled wire loads, N = 16) |
| cold-start time over eight reference phases, ff at N = 12 (us) | 6.23 to 6.63 |
| largest phase after a band step in the drifts, from the edge before it (LSB) | 0.57 (up), 1.08 (down) |

| cold start | time (us) | factor | product | plant's product | ACQUIRE from band, fine | largest phase in 0.5 us after lock (LSB) |
|---|---|---|---|---|---|---|
| tt, N = 12 | 6.52 | 1.309 | 0.0405 | 0.0398 | 106, 26 | 0.70 |
| tt, N = 14 | 6.95 | 1.143 | 0.0464 | 0.0464 | 147, 38 | 0.75 |
| tt, N = 16 | 7.33 | 1.017 | 0.0521 | 0.0530 | 178, 40 | 0.64 |
| ss with doubled wire loads, N = 12 | 7.07 | 2.104 | 0.0252 | 0.0251 | 166, 19 | 0.88 |
| ss with doubled wire loads, N = 16 | 8.01 | 1.563 | 0.0339 | 0.0335 | 232, 30 | 0.92 |
| ff, N = 12 | 6.39 | 1.052 | 0.0504 | 0.0501 | 74, 39 | 1.09 |
| ff, N = 16 | 6.61 | 0.799 | 0.0663 | 0.0668 | 146, 22 | 0.65 |
| low gain, N = 12 | 7.30 | 3.899 | 0.0136 | 0.0141 | 165, 51 | 0.80 |
| high gain, N = 16 | 7.06 | 0.443 | 0.1195 | 0.1192 | 146, 26 | 0.64 |
| narrow range, N = 12 | 6.46 | 1.591 | 0.0333 | 0.0334 | 39, 36 | 0.77 |
| narrow range, N = 16 | 7.40 | 1.195 | 0.0443 | 0.0445 | 243, 35 | 0.80 |
| wide range, N = 12 | 6.98 | 1.052 | 0.0504 | 0.0501 | 129, 20 | 0.68 |
| wide range, N = 16 | 7.71 | 0.797 | 0.0665 | 0.0668 | 174, 47 | 0.60 |

Every check passed. The band search ended in the expected band in every cold start and at every starting phase, and calibration kept the band nearer the target: in 6 of the 13 starts above that is the band one up from the search's. The measured product lies within 4% of the plant's in every cold start (the low-gain plant, 3.4% low, is the widest). The wide-range plant at N = 12, which never locked when ACQUIRE started from fine 32 in the searched band (its target needs fine 70 there), now starts at fine 20 in band 129.

The phase in the drift cases is held by the loop's tracking error of a frequency ramp, 0.0527 fine units a cycle over rho, which is 4.2 LSB with the designed reset gains (rho 0.01265) and was 7.7 LSB with the earlier placeholder (0.0068). The band step itself moves the phase by about 1 LSB or less.

The planted fault `fault_hold_code` (tests/faults/hold_code.patch, a hold that restores the code in force at the loss flag) was applied to a copy of the project and the bench run there: `failures` = 4, the held-code and second-loss checks of both reference-loss cases, against 0 without it, in 144 s of CPU. Only `ref_lost_after_kick` is built to make the two codes differ. That `ref_lost` caught it too depends on the filter's dither at the moment of the stop.

## Known weaknesses

- The plant's DCO has no phase noise and its band steps are uniform, so the band search and the band step in LOCKED never see the uneven steps of the binary bank (up to 0.92% at ff).
- The TDC delays are fixed, and the ring has no mismatch between positions.
- The DCO starts 10 ns after power-on with the bias already enabled. The bias wait is not checked against a real settling time.
- The hold-code check compares the held code with the code in force at the first missing edge. Only `ref_lost_after_kick` is built so that this differs from the filter's code at the flag. A hold that is one edge late in other ways would need its own case.
