# Loop run on transistors

The loop run closes the whole PLL on transistors at one corner: the DCO, TDC, divider, bias and output gate and buffer as schematic netlists, and the loop logic as RTL in ngspice's `d_cosim` under Icarus. It starts in lock with the feedback 60 ps late, at N = 16 (4.0 GHz) unless another N from 12 to 16 is given, and it is bench `loop` of `signoff/sampling_clock.toml` (`benches/characterise.py loop`, code in `benches/loop.py`, deck in `benches/decks/loop.sp`).

## How the run is set up

Every step below is made again in each run, at the run's own corner, because benches share no results.

1. The TDC's LSB and offsets come from the TDC bench run at the loop deck's own step (2 ps), integration method and options, with `ref` and `fb` driven by the divider's own `fb` gates (`div_nand3` and `div_inv4`), as in the loop deck. Two runs share nothing with steps 2 and 3, so each runs in its own process beside them. A short interval sweep in both edge orders (28 ns) gives the LSB and the reference-first offset. A train of 28 conversions paced at 4 ns over the loop's own intervals (116 ns, as long as the single run it replaced) gives the feedback-first offset at lock, as the slope of the running sum of its 27 words, with the slope's standard error (the TDC note, section "At the loop's step").
2. The DCO bench's fit, with `ibias` from the bias block started as the loop deck starts it, gives a first band and fine code for N times 250 MHz.
3. One fixed-code run of the loop deck at that code gives the frequency, the DCO gain and the feedback edge of cycle 1. It co-simulates the same RTL through the same bridges, power-on pulse and reset as the loop run, compiled with the preset code and with alpha and rho at zero, so the DCO keeps the preset's integer code from power-on exactly as it does in the loop run up to its first correction. Its only reference edge comes at 17.5 ns, after LOCKED, and gives the delay of the reference buffer from the source to the TDC pin. At 14.5 ns four fine lines are taken from the logic and switched on by a source. The frequency before the step (6.5 to 14.5 ns) and after it (15.5 to 19.5 ns) gives the fractional fine code for the target and the gain in Hz per fine LSB. When that code lies more than six units from the run's, the run is repeated there, and when it leaves the fine range, the DCO fit is repeated with its target scaled by the ratio the deck measured.
4. Alpha and rho are set by the model for a 2.4 MHz crossover and a zero at 0.45 MHz with the measured TDC LSB and DCO gain, and the RTL is compiled with the preset band, the whole 16-bit filter word (integer and fractional fine bits), the gains and N.
5. The reference edge of cycle 1 is placed on the fixed-code run's feedback edge of cycle 1 (the last one before `lock` rises), offset by the locked phase (the set point of 15 LSB less the fb-first offset) and by 60 ps. That edge must come before the fine step, and the feedback period that ends on it must lie within 0.2% of N DCO periods, which leaves out the divider's short first period. When the preset's integer code differs from the run's, the edge time is scaled by the ratio of the two frequencies. Up to three lead-in reference edges go before it, none earlier than 0.2 ns. The edges are wanted at the TDC pin, so the source leads them by the buffer's delay.

The deck holds every block on its own supply for the power figure. Logic outputs enter the blocks through `dac_bridge` with 20 ps edges and 2 kOhm, and read low until the logic sets them, the TDC outputs and `clk_dig` reach the logic through `adc_bridge`, and the reference enters the TDC through a copy of the divider's `fb` gates fed from a 20 ps source through 2 kOhm. The DCO ring and the TDC ring, counter and flags start from `.ic`, and the deck sets `rshunt` so that the TSPC flops have an operating point. The band drivers are seeded at their levels with every band pin low, where the operating point lies. A 10 ps power-on pulse loads the preset codes into the logic's registers, reset is released at 0.2 ns, and the logic enters LOCKED at the fourth `clk_dig` edge. Cycle 1 is the conversion read on that edge. The reference runs for 32 cycles from there and stops for the last 8 of the 40. The step is held at 2 ps with trapezoidal integration. The bench tries up to four ways to the operating point in turn (Sparse 1.3 or KLU as the linear solver, `ibias` seeded at 0 or 0.45 V) and prints the one that served (`fixed_start_way`, `loop_start_way`, 0 for the first).

The bench decodes the TDC words as the logic does (`rtl/tdc_decode.sv`, `measure.tdc_step`). Position is the number of ones of phase[7:0], or 16 less it when phase7 is set, so a stop in mid-edge such as 10000001 reads as 14, and a difference of T of 480 or more is a small negative. Each difference comes from the stage 7 counter when neither stop lies at position 15 or 0, else from the stage 3 counter when neither lies at 11 or 12, and otherwise the word is skipped. The stage 3 counter starts 22 turns from the stage 7 counter, as two counters that power up apart would. A skipped word does not stop the bench. In the running sum it is folded into the next word, which then carries the difference of T over both conversions from a counter that was clear of its edge at the two outer stops, against the sum of both pin intervals and twice the offset. The sum is therefore not evaluated at the skipped conversion itself. The model starts its ring at the stop the transistors' ring held before cycle 1 and skips the same kind of word, leaving it out of the filter as the logic does. The analysis of the waveforms (edge pairing, start error, recovered phase, model share, loss-of-reference delay and hold error) runs through the functions of `benches/measure.py`, which the tests check on synthetic edges.

N is taken from `--n` of `benches/characterise.py loop` or from `SIGNOFF_N`, and is 16 by default and in sign-off. `make loop-every-n` runs the bench at N = 12 to 16 at typical into `build/loop-every-n`, four at once.

## Figures

| figure | meaning |
|---|---|
| `residual_phase_ps` | magnitude of the mean phase error from the locked phase over cycles 28 to 32 |
| `correction_sign` | +1 when the first change of the fine code moves the phase error toward lock |
| `divide_error` | worst DCO cycles in one feedback period less N, over the whole run |
| `tdc_sum_error_lsb` | largest running sum of word times LSB less the pin interval and the fb-first offset, over the conversions of cycles 1 to 32. Each of them, and the one before cycle 1, must be usable (`valid` and `ready` at the `clk_dig` edge that reads it), or the bench stops with the time of the first that is not |
| `tdc_words_used` | conversions in that sum, always 32 |
| `tdc_words_skipped`, `model_words_skipped` | words skipped by the logic in the run (both counters near their edges), and by the model over the same cycles |
| `lor_flag_periods` | periods from the first missing reference edge to the loss-of-reference flag |
| `hold_error_pct` | largest deviation of an output period from T_ref / N over the 8 periods with the reference stopped |
| `power_mw` | mean supply power of the five blocks from cycle 2 to cycle 32 |
| `model_error_pct` | largest gap between the model's cycle-based loop (same preset and gains, started at the run's own start error) and the transistors' phase track over the first 30 cycles, as a share of the magnitude of the phase the transistors recovered over them. Both are taken toward the lock point, the set point less the fb-first offset from the loop's own TDC measurement, where the phase reads 0. Nothing of the run enters that point, and a run that recovers no positive phase stops the bench. |
| `tdc_sum_uncertainty_lsb` | the running sum's own uncertainty: `tdc_residue_span_lsb` for the two ring residues at its ends, plus the number of words times `tdc_offset_sigma_lsb` |
| `tdc_residue_span_lsb` | span of the paced train's running sum about the offset's line, the widest difference of ring residues that the two ends of the loop's sum can carry. An ideal quantiser gives one LSB, and the ring's unequal stop positions widen it |
| `tdc_sum_slope_lsb_per_word`, `tdc_sum_slope_sigma_lsb_per_word` | least-squares slope of the running sum against the word's index, which leaves out the end residues and is the figure to judge a circuit change by, and its standard error from the scatter about the line. The loop's residues follow its phase track and are correlated, so this error is optimistic. For an ideal quantiser on decaying phase tracks the slope scatters about twice as far as its printed error (`test_tdc_sum_slope_error_is_optimistic_on_a_loop_track`) |
| `tdc_offset_sigma_lsb` | standard error of the fb-first offset, in LSB a word, from the scatter of the paced train's running sum about its line. For an ideal quantiser over the same intervals it matches the offset's actual scatter of about 0.007 LSB (`test_lock_offset_error_covers_the_true_offset`) |
| `tdc_paced_words` | words of the paced train in the offset, 27 |
| `lock_point_sigma_ps` | uncertainty of the lock point: the offset's standard error, with 15 times (the set point in LSB) the standard error of the LSB from the sweep |
| `model_track_rms_ps` | RMS difference of the two phase tracks over cycles 1 to 15 |
| `start_error_ps`, `start_error_ppm` | phase error at cycle 1, and the feedback frequency error before the first code change (printed only where three feedback periods pass before it). The bench fails when the start error lies more than 5 ps from 60 ps |
| `sign_flips` | reference-present conversions read with the reference first |
| `tdc_paced_turns` | paced conversions of the TDC measurement a whole turn off, taken off before the offset |
| `ref_delay_ps` | delay of the reference buffer from the source to the TDC pin, from the fixed-code run |
| `fixed_runs`, `block_fit_ppm` | fixed-code runs needed, and the deck's frequency error at the DCO fit's code |
| `tdc_sweep_cpu_s`, `tdc_train_cpu_s`, `tdc_cpu_s`, `dco_fit_cpu_s`, `dco_refit_cpu_s`, `fixed_cpu_s`, `loop_cpu_s`, `cpu_s` | CPU time of each part, of the two TDC runs together and of the whole bench, in seconds of one core |

## Results

Runs: `benches/characterise.py loop` run alone at each corner, each in its own folder, on the schematic at N = 16, with the set point of 15 LSB, on eight cores shared with the four runs at N = 12 to 15 below (at a lower priority) and, for the first 13 minutes, each run's own TDC measurement. The deck and bench are the ones of this release. The logic's recovery paths (registered `lock`, returns counted on reference edges, dead-zone crossings, time-outs of a recovering ACQUIRE) came after these runs, so the tt run was made again with that RTL in it, alone at a slightly lower priority (63 minutes of wall time, 3,736 s of CPU in all, the 40 cycles 2,749 s). Every figure it printed equals the earlier tt run's to the digits shown here: `lock` is a flop loaded from the next state, so the preset start still reaches LOCKED and its first conversion at the same edge.

The rows `residual_phase_ps`, `tdc_sum_error_lsb`, `hold_error_pct`, `model_error_pct`, the running sum's uncertainty and slope and the TDC offset come from `benches/characterise.py loop` run at each corner on this release, with the static gate and the offset from the paced train (schematic, four runs at once on eight cores, 2010 to 2363 s of one core each). The other rows come from the runs of the release before, with the dynamic gate and the offset from 24 paced conversions; in those runs the running sum read 1.00, 1.35, 1.86 and 1.42 LSB and its slope 0.011, 0.010, 0.054 and 0.031 LSB a word, so the static gate and the new offset took ff from 1.86 to 1.22 and its slope from 0.054 to 0.022, and tt from 1.00 to 1.71 and its slope from 0.011 to 0.025, all inside twice the slope's standard error of each other at tt.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `start_error_ps` | 59.83 | 59.92 | 59.89 | 59.93 | 55 to 65 |
| `residual_phase_ps` | 7.71 | 7.57 | 7.53 | 8.40 | 30 |
| `correction_sign`, `divide_error` | +1, 0 | +1, 0 | +1, 0 | +1, 0 | +1, 0 |
| `tdc_sum_error_lsb` | 1.71 | 1.35 | 1.22 | 1.42 | 2 |
| `tdc_words_used`, `sign_flips` | 32, 0 | 32, 0 | 32, 0 | 32, 0 |  |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` (8 stopped periods) | 0.038 | 0.037 | 0.049 | 0.049 | 2 |
| `power_mw` | 4.39 | 2.81 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct` | 1.19 | 2.08 | 1.33 | 1.68 | 20 |
| `tdc_sum_uncertainty_lsb` | 2.26 | 3.04 | 3.02 | 2.29 |  |
| `tdc_sum_slope_lsb_per_word` (standard error) | 0.025 (0.011) | 0.010 (0.010) | 0.022 (0.011) | -0.003 (0.009) |  |
| `recovered_ps` (transistors, model) | 53.15, 52.93 | 53.28, 52.98 | 53.29, 53.28 | 51.92, 52.15 |  |
| `model_track_rms_ps` | 0.26 | 0.49 | 0.51 | 0.79 |  |
| `lock_point_sigma_ps` | 1.10 | 2.74 | 0.69 | 3.09 |  |
| `ref_delay_ps` | 14.43 | 17.56 | 12.13 | 18.40 |  |
| preset band, fine | 178.00, 36.62 | 233.00, 22.34 | 143.00, 42.26 | 178.00, 43.57 |  |
| `fixed_runs`, `block_fit_ppm` | 1, 59 | 1, 117 | 1, 110 | 1, 66 |  |
| DCO gain (MHz per fine LSB) | 0.620 | 0.714 | 0.595 | 0.619 |  |
| TDC LSB at 2 ps (ps) | 11.48 | 15.94 | 8.83 | 15.62 |  |
| TDC offset at lock (ps) | 159.0 | 234.9 | 112.0 | 221.5 |  |
| `tdc_stop_positions` | 13 | 11 | 12 | 13 |  |
| `fixed_start_way`, `loop_start_way` | 0, 0 | 0, 0 | 1, 1 | 0, 0 |  |
| `fixed_bleed`, `loop_bleed` | 0, 0 | 0, 0 | 0, 0 | 0, 0 |  |

Every row is met at every corner. The model follows the transistors to within 0.6% of the recovered phase toward the unfitted lock point, and the two tracks lie 0.3 to 0.8 ps apart over cycles 1 to 15. The lock point's uncertainty is set by the LSB's standard error times the set point (3.1 ps with doubled wire loads). With the DCO fit on the bias block the deck runs within 120 ppm of the fit's code at every corner, so one fixed-code run serves everywhere.

The TDC running sum, the tightest row, reads 1.00 to 1.86 LSB against 2, with ff the closest. The set point is 15 LSB, one turn less one LSB. At a set point of one whole turn (16 LSB) the ring stopped at one position in every conversion near lock, and the loop saw that position's offset and not the turn's mean, which the paced conversions measure: 2.09 LSB at tt and 2.52 at ss. A set point of 17 LSB, run next at every corner, read 2.16, 1.58, 1.39 and 1.11 LSB at tt, ss, ff and tt with doubled wire loads: from the specified start, with the feedback 60 ps late, its words rise toward 17 and sat at 16 from cycle 20 to 30 at tt, where the ring again stops at one position. At 15 the words rise from about 9 to the set point without passing 16. The failure note on the TDC running sum from cycle 1 gives the words.

The bench took the following CPU time of one core, in seconds, in the runs above. The TDC measurement runs in its own process beside the DCO fit and the fixed-code run, and it is the longer of the two.

| part | tt | ss | ff | tt, doubled wire loads |
|---|---|---|---|---|
| TDC at 2 ps (115 ns), beside the rest | 676 | 685 | 681 | 686 |
| DCO fit on the bias block | 113 | 120 | 106 | 107 |
| fixed-code run (19.5 ns) | 353 | 391 | 477 | 344 |
| 40 reference cycles (173 ns) | 3237 | 2942 | 3740 | 3136 |
| whole bench | 4382 | 4141 | 5007 | 4276 |


Wall time from start to end was 64 minutes at ss, 67 with doubled wire loads, 69 at tt and 79 at ff, on a host running eight or nine loop runs and their TDC measurements at once. A whole sign-off run of the release before (`.ci/run` on a fresh clone, 71 minutes on eight cores) gave the same figures at every corner, and there the bench took 58 minutes of wall time at ss, 62 at tt with both wire loads and 68 at ff (3795 to 4497 s of one core). The whole sign-off run of this release (`.ci/run` on a fresh clone, 40 minutes on eight cores) gave the table's figures, with `model_error_pct` and the slope read as this release defines them, and there the bench took 2098 s of one core at ss, 2185 at tt with doubled wire loads, 2188 at tt and 2481 at ff. The loop deck holds 894 transistors (DCO 240, TDC 470, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder. It shows the tt run of the table above (schematic) and the model's cycle-based loop beside it, both from the unfitted lock point; the grey band is the residual's window, cycles 28 to 32.

### Every division ratio

`make loop-every-n` runs the bench at N = 12 to 16 at typical. With the release's set point of 15 LSB it ran to the end at every N, and every loop row holds at each (`benches/characterise.py loop --n N` at tt for N = 12 to 15, each in its own folder, at the lowest priority beside the corner runs and, for their last hour, a whole sign-off run; N = 16 is the tt run above):

| figure | N = 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|
| preset band, fine | 106, 27.96 | 128, 34.38 | 147, 36.07 | 164, 22.16 | 178, 36.62 |
| `start_error_ps` | 59.95 | 59.98 | 59.97 | 59.97 | 59.83 |
| `residual_phase_ps` | 5.48 | 5.58 | 5.41 | 4.98 | 7.68 |
| `correction_sign`, `divide_error` | +1, 0 | +1, 0 | +1, 0 | +1, 0 | +1, 0 |
| `tdc_sum_error_lsb` | 1.30 | 1.56 | 1.69 | 1.68 | 1.00 |
| `lor_flag_periods` | 1.50 | 1.54 | 1.57 | 1.60 | 1.50 |
| `hold_error_pct` | 0.032 | 0.028 | 0.026 | 0.040 | 0.033 |
| `power_mw` | 4.38 | 4.38 | 4.38 | 4.39 | 4.39 |
| `model_error_pct` | 2.26 | 3.24 | 0.91 | 0.29 | 0.41 |
| `model_track_rms_ps` | 0.32 | 0.58 | 0.23 | 0.54 | 0.26 |
| `fixed_bleed`, `loop_bleed` | 0, 0 | 1, 0 | 0, 0 | 0, 0 | 0, 0 |
| bench CPU (s) | 4454 | 4664 | 4389 | 4328 | 4382 |

At N = 13 the first attempt, with the set point of 17 LSB, stopped in its fixed-code run with "Timestep too small" at the first point of the reference edge, on the branch of the bench supply. The bench now runs a deck that stalls once more with a bleed resistor on that supply, and at N = 13 the fixed-code run needs it at both set points (`fixed_bleed` = 1; the loop run there needs none). The failure note on the fixed-code run's stall at N = 13 gives the runs behind it.

With the set point of 17 LSB, which came first, the bench also ran to the end at every N (N = 12, 14, 15 and 16 from `make loop-every-n LOOP_JOBS=5`, N = 13 alone after the fix): the TDC running sum read 1.11, 2.21, 1.98, 1.62 and 2.16 LSB at N = 12 to 16 and every other row held. The misses at N = 13 and 16 are what moved the set point to 15.

## Known weaknesses

- The running sum of the TDC words, at 1.86 LSB at ff, has the least margin of the loop rows.
- The running sum's own uncertainty, from the TDC measurement alone, is 2.3 LSB at tt and 3.0 at ff (the TDC note, section "At the loop's step"), above its limit of 2, so its largest value cannot judge a circuit change and the slope must.
- The model row compares the phase recovered at cycle 31 alone. A run made from the model with twice its gain reads 16.2% and one with a cycle more of latency 0.0%, so the row passes both. The RMS difference of the tracks over cycles 1 to 15, printed beside the row, shows them (14 and 2.5 ps, against 0.2 to 0.6 ps in the corner runs).
- The bench takes 58 to 68 minutes of wall time a corner in a whole sign-off run and 64 to 79 beside more loop runs, ff the longest, against 65. The 40 cycles alone take 49 to 62 minutes at 2 ps, and the TDC measurement (11 minutes) is longer than the DCO fit and fixed-code run beside it (8).
