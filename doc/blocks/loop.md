# Loop run on transistors

The loop run closes the whole PLL on transistors at one corner: the DCO, TDC, divider, bias and output gate and buffer as schematic netlists, and the loop logic as RTL in ngspice's `d_cosim` under Icarus. It starts in lock with the feedback 60 ps late, at N = 16 (4.0 GHz) unless another N from 12 to 16 is given, and it is bench `loop` of `signoff/sampling_clock.toml` (`benches/characterise.py loop`, code in `benches/loop.py`, deck in `benches/decks/loop.sp`).

## How the run is set up

Every step below is made again in each run, at the run's own corner, because benches share no results.

1. The TDC's LSB and offsets come from the TDC bench run at the loop deck's own step (2 ps), integration method and options, with `ref` and `fb` driven by the divider's own `fb` gates (`div_nand3` and `div_inv4`), as in the loop deck. A short interval sweep in both edge orders gives the LSB and the reference-first offset, and 24 conversions paced at 4 ns over the loop's own intervals give the feedback-first offset at lock, as the slope of their running sum (the TDC note, section "At the loop's step"). This measurement shares nothing with steps 2 and 3, so it runs in a second process beside them.
2. The DCO bench's fit, with `ibias` from the bias block started as the loop deck starts it, gives a first band and fine code for N times 250 MHz.
3. One fixed-code run of the loop deck at that code gives the frequency, the DCO gain and the feedback edge of cycle 1. It co-simulates the same RTL through the same bridges, power-on pulse and reset as the loop run, compiled with the preset code and with alpha and rho at zero, so the DCO keeps the preset's integer code from power-on exactly as it does in the loop run up to its first correction. Its only reference edge comes at 17.5 ns, after LOCKED, and gives the delay of the reference buffer from the source to the TDC pin. At 14.5 ns four fine lines are taken from the logic and switched on by a source. The frequency before the step (6.5 to 14.5 ns) and after it (15.5 to 19.5 ns) gives the fractional fine code for the target and the gain in Hz per fine LSB. When that code lies more than six units from the run's, the run is repeated there, and when it leaves the fine range, the DCO fit is repeated with its target scaled by the ratio the deck measured.
4. Alpha and rho are set by the model for a 2.4 MHz crossover and a zero at 0.45 MHz with the measured TDC LSB and DCO gain, and the RTL is compiled with the preset band, the whole 16-bit filter word (integer and fractional fine bits), the gains and N.
5. The reference edge of cycle 1 is placed on the fixed-code run's feedback edge of cycle 1 (the last one before `lock` rises), offset by the locked phase (16 LSB less the fb-first offset) and by 60 ps. That edge must come before the fine step, and the feedback period that ends on it must lie within 0.2% of N DCO periods, which leaves out the divider's short first period. When the preset's integer code differs from the run's, the edge time is scaled by the ratio of the two frequencies. Up to three lead-in reference edges go before it, none earlier than 0.2 ns. The edges are wanted at the TDC pin, so the source leads them by the buffer's delay.

The deck holds every block on its own supply for the power figure. Logic outputs enter the blocks through `dac_bridge` with 20 ps edges and 2 kOhm, and read low until the logic sets them, the TDC outputs and `clk_dig` reach the logic through `adc_bridge`, and the reference enters the TDC through a copy of the divider's `fb` gates fed from a 20 ps source through 2 kOhm. The DCO ring and the TDC ring, counter and flags start from `.ic`, and the deck sets `rshunt` so that the TSPC flops have an operating point. The band drivers are seeded at their levels with every band pin low, where the operating point lies. A 10 ps power-on pulse loads the preset codes into the logic's registers, reset is released at 0.2 ns, and the logic enters LOCKED at the fourth `clk_dig` edge. Cycle 1 is the conversion read on that edge. The reference runs for 32 cycles from there and stops for the last 8 of the 40. The step is held at 2 ps with trapezoidal integration. The bench tries up to four ways to the operating point in turn (Sparse 1.3 or KLU as the linear solver, `ibias` seeded at 0 or 0.45 V) and prints the one that served (`fixed_start_way`, `loop_start_way`, 0 for the first).

The bench decodes the TDC words as the logic does (`rtl/tdc_decode.sv`). Position is the number of ones of phase[7:0], or 16 less it when phase7 is set, so a stop in mid-edge such as 10000001 reads as 14, and a difference of T of 480 or more is a small negative. The analysis of the waveforms (edge pairing, start error, recovered phase, model share, loss-of-reference delay and hold error) runs through the functions of `benches/measure.py`, which the tests check on synthetic edges.

N is taken from `--n` of `benches/characterise.py loop` or from `SIGNOFF_N`, and is 16 by default and in sign-off. `make loop-every-n` runs the bench at N = 12 to 16 at typical into `build/loop-every-n`, four at once.

## Figures

| figure | meaning |
|---|---|
| `residual_phase_ps` | magnitude of the mean phase error from the locked phase over cycles 28 to 32 |
| `correction_sign` | +1 when the first change of the fine code moves the phase error toward lock |
| `divide_error` | worst DCO cycles in one feedback period less N, over the whole run |
| `tdc_sum_error_lsb` | largest running sum of word times LSB less the pin interval and the fb-first offset, over the conversions of cycles 1 to 32. Each of them, and the one before cycle 1, must be usable (`valid` and `ready` at the `clk_dig` edge that reads it), or the bench stops with the time of the first that is not |
| `tdc_words_used` | words in that sum, always 32 |
| `lor_flag_periods` | periods from the first missing reference edge to the loss-of-reference flag |
| `hold_error_pct` | largest deviation of an output period from T_ref / N over the 8 periods with the reference stopped |
| `power_mw` | mean supply power of the five blocks from cycle 2 to cycle 32 |
| `model_error_pct` | difference of the phase recovered from cycle 1 to cycle 31 between the model's cycle-based loop (same preset and gains, started at the run's own start error) and the transistors, as a share of the transistors'. Both are taken toward the lock point, the set point of 16 LSB less the fb-first offset from the loop's own TDC measurement, where the phase reads 0. Nothing of the run enters that point |
| `lock_point_sigma_ps` | uncertainty of the lock point: one LSB over the paced conversions' count for the offset, with 16 times the standard error of the LSB from the sweep |
| `model_track_rms_ps` | RMS difference of the two phase tracks over cycles 1 to 15 |
| `start_error_ps`, `start_error_ppm` | phase error at cycle 1, and the feedback frequency error before the first code change (printed only where three feedback periods pass before it). The bench fails when the start error lies more than 5 ps from 60 ps |
| `sign_flips` | reference-present conversions read with the reference first |
| `tdc_paced_turns` | paced conversions of the TDC measurement a whole turn off, taken off before the offset |
| `ref_delay_ps` | delay of the reference buffer from the source to the TDC pin, from the fixed-code run |
| `fixed_runs`, `block_fit_ppm` | fixed-code runs needed, and the deck's frequency error at the DCO fit's code |
| `tdc_cpu_s`, `dco_fit_cpu_s`, `dco_refit_cpu_s`, `fixed_cpu_s`, `loop_cpu_s`, `cpu_s` | CPU time of each part and of the whole bench, in seconds of one core |

## Results

Runs: `benches/characterise.py loop` run alone at each corner, each in its own folder, on the schematic at N = 16, with the TDC counter's clock latch and the DCO fit on the bias block, on eight cores shared with up to eleven other simulations. The deck and bench are the ones of this release. A whole sign-off run (`.ci/run` on a fresh clone) gave the same figures at every corner.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `start_error_ps` | 59.84 | 59.93 | 59.90 | 59.92 | 55 to 65 |
| `residual_phase_ps` | 7.14 | 8.14 | 7.88 | 6.52 | 30 |
| `correction_sign`, `divide_error` | +1, 0 | +1, 0 | +1, 0 | +1, 0 | +1, 0 |
| `tdc_sum_error_lsb` | **2.09** | **2.52** | 1.66 | 1.91 | 2 |
| `tdc_words_used`, `sign_flips` | 32, 0 | 32, 0 | 32, 0 | 32, 0 | |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` (8 stopped periods) | 0.036 | 0.035 | 0.039 | 0.038 | 2 |
| `power_mw` | 4.39 | 2.81 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct` | 0.93 | 0.92 | 0.69 | 4.07 | 20 |
| `recovered_ps` (transistors, model) | 53.43, 52.93 | 52.50, 52.98 | 52.92, 53.28 | 54.36, 52.15 | |
| `model_track_rms_ps` | 0.23 | 0.43 | 0.64 | 0.29 | |
| `lock_point_sigma_ps` | 1.16 | 2.91 | 0.73 | 3.29 | |
| `ref_delay_ps` | 14.43 | 17.56 | 12.13 | 18.40 | |
| preset band, fine | 178, 36.62 | 233, 22.34 | 143, 42.26 | 178, 43.57 | |
| `fixed_runs`, `block_fit_ppm` | 1, +59 | 1, +117 | 1, +110 | 1, +66 | |
| DCO gain (MHz per fine LSB) | 0.620 | 0.714 | 0.595 | 0.619 | |
| TDC LSB at 2 ps (ps) | 11.48 | 15.94 | 8.83 | 15.62 | |
| TDC offset at lock (ps) | 159.3 | 234.4 | 112.3 | 221.6 | |
| `fixed_start_way`, `loop_start_way` | 0, 0 | 0, 0 | 1, 1 | 0, 0 | |

The model follows the transistors to within 4.1% of the recovered phase toward the unfitted lock point, and the two tracks lie 0.2 to 0.6 ps apart over cycles 1 to 15. The lock point's uncertainty is set by the LSB's standard error times 16 (0.18 ps of LSB at ss with doubled wire loads is 2.9 ps), and even at that width the model row moves by under 6%. With the DCO fit on the bias block the deck runs within 120 ppm of the fit's code at every corner, so one fixed-code run serves everywhere.

The TDC running sum misses its limit at tt (2.09 LSB) and ss (2.52 LSB). The row now covers the conversions of cycles 1 to 32, the same 32 at every corner. In the last release the sum began at the lead-in conversions, and their residue held the tt figure at 1.33 LSB. From cycle 1 the words drift against the offset that the paced conversions average over a turn, by about -0.05 LSB a cycle at tt and +0.07 at ss. At lock the set point of one whole turn stops the ring at the same position in every conversion, so the loop sees that position's offset and not the turn's mean. A run at tt with a set point of 17 LSB, which steps the ring through every stop position at lock, read 1.45 LSB (`benches/characterise.py loop` with the RTL's set point and the TDC measurement's set point at 17 and its paced intervals moved by one LSB, otherwise as above; residual 7.57 ps, model 0.40%). That change is not yet run at the other corners, so it is not in this release.

The bench took the following CPU time of one core, in seconds. The TDC measurement runs in its own process beside the DCO fit and the fixed-code run, and it is now the longer of the two.

| part | tt | ss | ff | tt, doubled wire loads |
|---|---|---|---|---|
| TDC at 2 ps (115 ns), beside the rest | 804 | 840 | 795 | 785 |
| DCO fit on the bias block | 141 | 160 | 145 | 148 |
| fixed-code run (19.5 ns) | 440 | 478 | 578 | 389 |
| 40 reference cycles (173 ns) | 3471 | 3120 | 4019 | 3376 |
| whole bench | 4861 | 4600 | 5540 | 4702 |

The loop deck holds 894 transistors (DCO 240, TDC 470, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder. It shows a tt run of the last release on the schematic and in the model, each toward the settle point that the bench then fitted, and has not been made again.

### Every division ratio

`make loop-every-n` runs the bench at N = 12 to 16 at typical. It has not been run to the end with this release: the cores went to the corner runs above. The bench at N = 16 is the tt run above.

## Known weaknesses

- The running sum of the TDC words misses its limit at tt and ss (above). A set point off the turn boundary is the next fix.
- The model row compares the phase recovered at cycle 31 alone. A run made from the model with twice its gain reads 16.2% and one with a cycle more of latency 0.0%, so the row passes both. The RMS difference of the tracks over cycles 1 to 15, printed beside the row, shows them (14 and 2.5 ps, against 0.2 to 0.6 ps in the corner runs).
- The bench takes 77 to 92 minutes of one core a corner, ff the longest, against 65 minutes of wall time. The 40 cycles alone take 52 to 67 minutes at 2 ps. The TDC measurement (13 to 14 minutes) is now longer than the DCO fit and fixed-code run beside it.
- The bench has not been run at N = 12 to 15 since the fixed-code run was made the loop deck itself.
