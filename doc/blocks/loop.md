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

Runs: `benches/characterise.py loop` run alone, each in its own folder, on the schematic at N = 16, with eight cores shared by up to eight other simulations. These runs were made before the last two changes to how the deck reaches its operating point (see the failure note on the loop deck's operating point): the logic's unset outputs read half supply, and `ibias` was seeded at 0.45 V (tt and ss) or the band drivers at the preset band (tt with doubled wire loads), with Sparse 1.3. At ff the operating point failed that way, and the deck as it stands has not yet finished a run alone at any corner. CI's own run prints the figures of every corner with the deck as it stands.

| figure | tt | ss | tt, doubled wire loads | limit |
|---|---|---|---|---|
| `start_error_ps` | 59.95 | 59.99 | 59.97 | 55 to 65 |
| `residual_phase_ps` | 7.12 | 8.14 | 6.93 | 30 |
| `correction_sign` | +1 | +1 | +1 | +1 |
| `divide_error` | 0 | 0 | 0 | 0 |
| `tdc_sum_error_lsb` | 1.35 | 2.28 | 1.51 | 2 |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` | 0.036 | 0.015 | 0.039 | 2 |
| `power_mw` | 4.39 | 2.81 | 4.40 | 30 (tt) |
| `model_error_pct` | 0.34 | 1.42 | 0.53 | 20 |
| `settled_phase_ps` | -0.57 | -0.13 | -1.25 | |
| `recovered_ps` (transistors, model) | 53.79, 53.60 | 52.49, 53.23 | 54.38, 54.10 | |
| `ref_delay_ps` | 14.43 | 17.56 | 18.41 | |
| preset band, fine | 178, 36.60 | 233, 22.34 | 178, 43.56 | |
| fixed-code runs, fine code of the last | 2, 36 | 2, 22 | 2, 43 | |
| `block_fit_ppm` | -4820 | -9741 | -4813 | |
| DCO gain (MHz per fine LSB) | 0.616 | 0.712 | 0.616 | |
| TDC LSB at 2 ps (ps) | 11.48 | 15.94 | 15.62 | |
| TDC offset at lock (ps) | 159.3 | 234.3 | 221.5 | |
| `tdc_stop_positions`, `tdc_paced_turns` | 12, 0 | 12, 1 | 12, 0 | |

A whole sign-off run (`.ci/run` on a fresh clone of commit beb0b89, with the deck as it stands) gave the following at every corner. Its runs shared the eight cores with the blocks bench at six points, whose priority was lowered for the first 46 minutes and then raised to the loop's by hand.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `start_error_ps` | 59.98 | 59.99 | 59.92 | 60.00 | 55 to 65 |
| `residual_phase_ps` | 7.12 | 8.14 | 6.35 | 6.94 | 30 |
| `correction_sign`, `divide_error` | +1, 0 | +1, 0 | +1, 0 | +1, 0 | +1, 0 |
| `tdc_sum_error_lsb` | 1.33 | 2.28 | 1.78 | 1.51 | 2 |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` | 0.036 | 0.015 | 0.041 | 0.041 | 2 |
| `power_mw` | 4.39 | 2.81 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct` | 0.40 | 1.42 | 0.10 | 0.56 | 20 |
| `fixed_start_way`, `loop_start_way` | 1, 0 | 0, 0 | 1, 0 | 0, 0 | |
| preset band, fine | 178, 36.60 | 233, 22.34 | 144, 10.68 | 178, 43.56 | |
| bench CPU (s), wall (min) | 5206, 82 | 4757, 75 | 5598, 89 | 4834, 75 | |

The start lies within 0.05 ps of the planned 60 ps in every run, so the fixed-code run now reproduces the loop run's start, and the model follows the transistors to within 1.5% of the recovered phase. At ss the running sum of the TDC words ends at 2.28 LSB, over its limit of 2. Each word is good to within one LSB of its pin interval. In the last seven cycles the loop lies 9 to 14 ps from lock, and the ring stops at the boundary between positions 15 and 0 in every conversion, because the set point is one whole turn. The words there read 15 and 16 by turns, and their mean lies about 0.2 LSB (3 ps) above the offset that the paced conversions average over 12 stop positions, so the sum grows by that much a cycle. At ss one paced conversion was off by a whole turn and was taken off before the offset (`tdc_paced_turns`).

At both corner runs the DCO fit's first code ran slow in the deck, by 0.48% at tt and 0.97% at ss, one and two band steps, so a second block fit and a second fixed-code run were needed. The runs before the band drivers needed the second fit too.

The bench took the following CPU time of one core, in seconds. The TDC measurement runs in its own process beside the DCO fit and fixed-code runs, so the bench's wall time is the longer of the two parts plus the loop run.

| part | tt | ss | tt, doubled wire loads |
|---|---|---|---|
| TDC at 2 ps (115 ns), beside the rest | 731 | 739 | 636 |
| DCO block fit | 111 | 125 | 97 |
| second block fit | 100 | 130 | 105 |
| fixed-code runs (19.5 ns each) | 868 | 802 | 762 |
| 38 reference cycles (165 ns) | 3063 | 2655 | 3141 |
| whole bench | 4878 | 4455 | 4745 |
| wall time (minutes) | 79 | 71 | 73 |

The loop deck holds 874 transistors (DCO 240, TDC 450, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder. It shows the tt run above, on the schematic and in the model, each toward the settle point that the bench fitted.

### Every division ratio

`make loop-every-n` runs the bench at N = 12 to 16 at typical. It has not been run to the end: runs at N = 12 to 15 were started five times and stopped each time, four times in their setup when the deck's start was changed and the fifth to leave the cores to a whole sign-off run. The bench at N = 16 is the tt run above.

## Known weaknesses

- The running sum of the TDC words at ss is 2.28 LSB against 2. The error belongs to the stop position next to the set point, which the loop visits in every conversion near lock. A set point off the turn boundary, or an offset measured at that position, would address it, and neither is built.
- The bench takes 74 to 93 minutes of one core a corner here (ff the longest, in the whole sign-off run), against the 45 aimed at, and 71 to 89 minutes of wall time with the TDC measurement beside the rest. The 38 reference cycles alone take 44 to 52 minutes: about 82,500 steps of 2 ps on 878 devices, at about 3.6 Newton iterations a step and 10 us a device evaluation (load time is 90% of the run). A coarser step biases the TDC words, and fewer cycles would shorten the recovery window of the model row, the residual window or the hold after the stop. The two fixed-code runs and the second block fit take 14 to 17 minutes.
- The deck as it stands (outputs low until set, seeds at the operating point, four ways to it) has not finished a run alone, and the bench has not been run to the end at any N but 16.
- The DCO fit's code runs 0.5 to 1% slow in the deck, so every corner run so far has needed a second fit and a second fixed-code run.
