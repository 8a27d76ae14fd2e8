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

Runs: `benches/characterise.py loop` in the whole sign-off run of this release (`.ci/run` on a fresh clone, 63 minutes on eight cores, the four corners at once beside the other benches), on the schematic at N = 16 with the set point of 15 LSB, with the static gate and both TDC counters. Runs of the same bench alone at each corner, four at once at nice 5, gave every figure below to the last digit.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `start_error_ps` | 59.83 | 59.93 | 59.90 | 59.89 | 55 to 65 |
| `residual_phase_ps` | 7.64 | 7.74 | 7.34 | 7.67 | 30 |
| `correction_sign`, `divide_error` | +1, 0 | +1, 0 | +1, 0 | +1, 0 | +1, 0 |
| `tdc_sum_error_lsb` | 1.94 | 1.43 | 1.90 | 1.01 | 2 |
| `tdc_words_used`, `sign_flips` | 32, 0 | 32, 0 | 32, 0 | 32, 0 |  |
| `tdc_words_skipped`, `model_words_skipped` | 1, 0 | 1, 1 | 0, 0 | 0, 0 |  |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` (8 stopped periods) | 0.025 | 0.040 | 0.049 | 0.048 | 2 |
| `power_mw` | 4.39 | 2.81 | 6.80 | 4.41 | 30 (tt) |
| `model_error_pct` | 2.18 | 2.74 | 2.25 | 2.29 | 20 |
| `tdc_sum_uncertainty_lsb` | 2.36 | 2.44 | 2.19 | 2.10 |  |
| `tdc_sum_slope_lsb_per_word` (standard error) | -0.040 (0.010) | -0.041 (0.009) | 0.002 (0.011) | -0.012 (0.007) |  |
| `tdc_residue_span_lsb` | 1.95 | 1.98 | 1.78 | 1.71 |  |
| `recovered_ps` (transistors, model) | 53.18, 52.30 | 52.89, 53.31 | 54.07, 54.03 | 53.60, 52.75 |  |
| `model_track_rms_ps` | 0.23 | 0.72 | 0.72 | 0.33 |  |
| `lock_point_sigma_ps` | 1.20 | 2.03 | 1.03 | 2.21 |  |
| `ref_delay_ps` | 14.43 | 17.56 | 12.13 | 18.40 |  |
| `fixed_runs`, `block_fit_ppm` | 1, 59 | 1, 117 | 1, 109 | 1, 66 |  |
| TDC LSB at 2 ps (ps) | 11.75 | 16.16 | 9.09 | 15.81 |  |
| `tdc_stop_positions` | 15 | 13 | 11 | 13 |  |

Every row is met at every corner. The TDC running sum is the tightest row, 1.94 LSB at tt and 1.90 at ff against 2, and its own uncertainty (2.1 to 2.4 LSB) is larger than the margin, so the slope judges a change. Against the release before, with one counter, the slope moved from 0.025 to -0.040 LSB a word at tt and from 0.010 to -0.041 at ss, about four standard errors, and hardly at ff and with doubled wire loads. The second counter's copy loads stage 3 and the phase3 bit now comes from it, which changes the spacing of the stops, and the paced train that gives the offset visits 11 to 15 of the 16 stops while the loop at lock visits each in turn. We have not shown which of the two moved the slope. One word was skipped at tt and one at ss, and the running sum bridges each over the next conversion. At tt the model, whose ring starts with no residue, did not skip that word, and its track still lies within 2.2% of the transistors'.

The bench took the following CPU time of one core, in seconds, in the whole sign-off run. The TDC measurement runs in its own process beside the DCO fit and the fixed-code run, and it is the longer of the two.

| part | tt | ss | ff | tt, doubled wire loads |
|---|---|---|---|---|
| TDC at 2 ps (115 ns), beside the rest | 669 | 694 | 676 | 688 |
| DCO fit on the bias block | 66 | 83 | 70 | 66 |
| fixed-code run (19.5 ns) | 287 | 291 | 329 | 315 |
| 40 reference cycles (173 ns) | 1810 | 1693 | 2140 | 1861 |
| whole bench | 2836 | 2765 | 3219 | 2934 |

The loop deck holds 1034 transistors (DCO 240, TDC 610, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder. It shows the tt run of the table above (schematic) and the model's cycle-based loop beside it, both from the unfitted lock point; the grey band is the residual's window, cycles 28 to 32.

### Every division ratio

`make loop-every-n` runs the bench at N = 12 to 16 at typical. It has not been run with the two TDC counters. With the single counter and the set point of 15 LSB it ran to the end at every N, and every loop row held at each (`benches/characterise.py loop --n N` at tt for N = 12 to 15, each in its own folder, at the lowest priority beside the corner runs and, for their last hour, a whole sign-off run; N = 16 is the tt run above):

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

- The running sum of the TDC words, at 1.94 LSB at tt and 1.90 at ff, has the least margin of the loop rows, and its own uncertainty (2.1 to 2.4 LSB) is larger than that margin.
- The slope of the running sum reads -0.04 LSB a word at tt and ss with the two counters, about four standard errors from zero, and its cause is not shown.
- The bench takes 46 to 54 minutes of one core a corner in a whole sign-off run. The 40 cycles alone take 28 to 36 minutes at 2 ps, and the TDC measurement (11 minutes) is longer than the DCO fit and fixed-code run beside it (6 minutes).
- The model's ring starts with no residue, so it can skip a word that the transistors do not, or the reverse (tt).
