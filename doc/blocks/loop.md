# Loop run on transistors

The loop run closes the whole PLL on transistors at one corner: the DCO, TDC, divider, bias and output gate and buffer as schematic netlists, and the loop logic as RTL in ngspice's `d_cosim` under Icarus. It starts in lock with the feedback 60 ps late, at N = 16 (4.0 GHz) unless another N from 12 to 16 is given, and it is bench `loop` of `signoff/sampling_clock.toml` (`benches/characterise.py loop`, code in `benches/loop.py`, deck in `benches/decks/loop.sp`).

## How the run is set up

Every step below is made again in each run, at the run's own corner, because benches share no results.

1. The TDC's LSB and offsets come from the TDC bench run at the loop deck's own step (2 ps), integration method and options, with `ref` and `fb` driven by the divider's own `fb` gates (`div_nand3` and `div_inv4`), as in the loop deck. A short interval sweep in both edge orders gives the LSB and the reference-first offset, and 24 conversions paced at 4 ns over the loop's own intervals give the feedback-first offset at lock, as the slope of their running sum (the TDC note, section "At the loop's step"). This measurement shares nothing with steps 2 and 3, so it runs in a second process beside them.
2. The DCO bench's fit gives a first band and fine code for N times 250 MHz.
3. One fixed-code run of the loop deck at that code gives the frequency, the DCO gain and the feedback edge of cycle 1. It co-simulates the same RTL through the same bridges, power-on pulse and reset as the loop run, compiled with the preset code and with alpha and rho at zero, so the DCO keeps the preset's integer code from power-on exactly as it does in the loop run up to its first correction. Its only reference edge comes at 17.5 ns, after LOCKED, and gives the delay of the reference buffer from the source to the TDC pin. At 14.5 ns four fine lines are taken from the logic and switched on by a source. The frequency before the step (6.5 to 14.5 ns) and after it (15.5 to 19.5 ns) gives the fractional fine code for the target and the gain in Hz per fine LSB. When that code lies more than six units from the run's, the run is repeated there, and when it leaves the fine range, the DCO fit is repeated with its target scaled by the ratio the deck measured.
4. Alpha and rho are set by the model for a 2.4 MHz crossover and a zero at 0.45 MHz with the measured TDC LSB and DCO gain, and the RTL is compiled with the preset band, the whole 16-bit filter word (integer and fractional fine bits), the gains and N.
5. The reference edge of cycle 1 is placed on the fixed-code run's feedback edge of cycle 1 (the last one before `lock` rises), offset by the locked phase (16 LSB less the fb-first offset) and by 60 ps. That edge must come before the fine step, and the feedback period that ends on it must lie within 0.2% of N DCO periods, which leaves out the divider's short first period. When the preset's integer code differs from the run's, the edge time is scaled by the ratio of the two frequencies. Up to three lead-in reference edges go before it, none earlier than 0.2 ns. The edges are wanted at the TDC pin, so the source leads them by the buffer's delay.

The deck holds every block on its own supply for the power figure. Logic outputs enter the blocks through `dac_bridge` with 20 ps edges and 2 kOhm, the TDC outputs and `clk_dig` reach the logic through `adc_bridge`, and the reference enters the TDC through a copy of the divider's `fb` gates fed from a 20 ps source through 2 kOhm. The DCO ring and the TDC ring, counter and flags start from `.ic`, and the deck sets `rshunt` so that the TSPC flops have an operating point. A 10 ps power-on pulse loads the preset codes into the logic's registers, reset is released at 0.2 ns, and the logic enters LOCKED at the fourth `clk_dig` edge. Cycle 1 is the conversion read on that edge. The reference runs for 32 cycles from there and stops for the last 6 of the 38. The step is held at 2 ps with trapezoidal integration.

The bench decodes the TDC words as the logic does (`rtl/tdc_decode.sv`). Position is the number of ones of phase[7:0], or 16 less it when phase7 is set, so a stop in mid-edge such as 10000001 reads as 14, and a difference of T of 480 or more is a small negative. The analysis of the waveforms (edge pairing, start error, recovered phase, model share, loss-of-reference delay and hold error) runs through the functions of `benches/measure.py`, which the tests check on synthetic edges.

N is taken from `--n` of `benches/characterise.py loop` or from `SIGNOFF_N`, and is 16 by default and in sign-off. `make loop-every-n` runs the bench at N = 12 to 16 at typical into `build/loop-every-n`, four at once.

## Figures

| figure | meaning |
|---|---|
| `residual_phase_ps` | magnitude of the mean phase error from the locked phase over cycles 28 to 32 |
| `correction_sign` | +1 when the first change of the fine code moves the phase error toward lock |
| `divide_error` | worst DCO cycles in one feedback period less N, over the whole run |
| `tdc_sum_error_lsb` | largest running sum of word times LSB less the pin interval and the fb-first offset, over the reference-present conversions |
| `lor_flag_periods` | periods from the first missing reference edge to the loss-of-reference flag |
| `hold_error_pct` | largest deviation of an output period from T_ref / N while the reference is stopped |
| `power_mw` | mean supply power of the five blocks from cycle 2 to cycle 32 |
| `model_error_pct` | difference of the phase recovered over cycles 1 to 31 between the model's cycle-based loop (same preset and gains) and the transistors, as a share of the transistors'. Both are taken toward the phase at which the transistors settle (`settled_phase_ps`, the mean over cycles 28 to 32), and the model starts as far from its own lock point as the transistors start from theirs |
| `start_error_ps`, `start_error_ppm` | phase error at cycle 1, and the feedback frequency error before the first code change (printed only where three feedback periods pass before it). The bench fails when the start error lies more than 5 ps from 60 ps |
| `sign_flips` | reference-present conversions read with the reference first |
| `tdc_paced_turns` | paced conversions of the TDC measurement a whole turn off, taken off before the offset |
| `ref_delay_ps` | delay of the reference buffer from the source to the TDC pin, from the fixed-code run |
| `fixed_runs`, `block_fit_ppm` | fixed-code runs needed, and the deck's frequency error at the DCO fit's code |
| `tdc_cpu_s`, `dco_fit_cpu_s`, `dco_refit_cpu_s`, `fixed_cpu_s`, `loop_cpu_s`, `cpu_s` | CPU time of each part and of the whole bench, in seconds of one core |

## Results

Runs: `benches/characterise.py loop` run alone at tt, ss, ff and tt with doubled wire loads (`SIGNOFF_CORNER` and `SIGNOFF_CWIRE` set, each in its own folder, four at once on eight cores shared with other work), all on the schematic, N = 16. These runs had the new fixed-code run, the logic's decoding and one analysis path, but they placed the reference edges at the source and not at the TDC pin, took the TDC offset with a slipped count in it, and took the model share toward the mean phase of cycles 28 to 32. They failed the start check at every corner. The bench as it now stands has not yet finished a run at any corner.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `residual_phase_ps` | 6.86 | 6.78 | 5.17 | 7.18 | 30 |
| `correction_sign` | +1 | +1 | +1 | +1 | +1 |
| `divide_error` | 0 | 0 | 0 | 0 | 0 |
| `tdc_sum_error_lsb` | 1.15 | 29.96 | 1.42 | 0.84 | 2 |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` | 0.042 | 0.035 | 0.035 | 0.030 | 2 |
| `power_mw` | 4.39 | 2.79 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct`, toward the mean of cycles 28 to 32 | 14.9 | 12.0 | 12.1 | 20.4 | 20 |
| `start_error_ps` | 45.4 | 42.3 | 47.7 | 41.4 | 55 to 65 |
| `tdc_stop_positions` | 12 | 12 | 12 | 12 | |
| preset band, fine | 178, 37.80 | 233, 21.43 | 144, 15.65 | 178, 44.75 | |
| fine code of the fixed-code run | 39 | 22 | 17 | 46 | |
| DCO gain (MHz per fine LSB) | 0.617 | 0.713 | 0.590 | 0.615 | |
| TDC LSB at 2 ps (ps) | 11.48 | 15.94 | 8.83 | 15.62 | |
| TDC offset at lock (ps) | 159.3 | 249.4 | 112.3 | 221.5 | |

The fixed-code run now reproduces the loop run's start. Its feedback edge of cycle 1 and the loop run's agree to within 0.3 ps once the loop's lower integer code is allowed for (3.7 ps at tt, two fine units). The rest of the start error is the delay of the reference buffer between the source and the TDC pin, where the locked phase is defined. Measured in the same tables it is 14.4 ps at tt, 17.6 ps at ss, 12.1 ps at ff and 18.4 ps at tt with doubled wire loads, which brings the start to 59.8, 59.9, 59.8 and 59.8 ps. The bench now measures that delay in its fixed-code run with one reference edge after LOCKED and leads the source by it. The fixed-code runs of the bench as it now stands measured 14.43, 17.56 and 18.41 ps at tt, ss and tt with doubled wire loads before those runs were ended in their loop part, by a signal from outside the bench.

At ss one of the 23 paced conversions of the TDC measurement read 30 for a pin interval of -9.4 ps, where 14 was due. The count rose by two while the ring passed from position 15 to 0 once, and the extra count stayed, so only that one word is off, by 16 LSB. Spread over the slope of the running sum it put 15 ps on the offset at lock (249.4 ps against 234.3 ps without it), and the loop's running sum grew by that amount each cycle to 30 LSB. The measurement now counts words off by a turn (`tdc_paced_turns`) and takes them off before the slope. With 234.3 ps the same ss table gives a running sum of 1.90 LSB.

The run is still recovering at cycles 28 to 32, by about 0.7 ps a cycle at tt, so their mean is not the phase at which the transistors settle, and a model started from it recovers too little. The bench now fits that point as the one offset that best lays the model's response on the 32 cycles. Reanalysed that way, the same tables give a settle point of 0.38, 0.77 (with the ss offset above), 0.38 and -0.15 ps and a model share of 0.72, 0.64, 0.46 and 1.89%.

The bench took the following CPU time of one core, in seconds, with the machine shared with other runs (the TDC measurement took 915 to 943 s against about 660 s on a quieter machine in the previous release):

| part | tt | ss | ff | tt, doubled wire loads |
|---|---|---|---|---|
| TDC at 2 ps (115 ns) | 936 | 943 | 915 | 937 |
| DCO block fit | 121 | 128 | 120 | 114 |
| band check (8 ns) | 253 | 253 | 229 | 237 |
| second block fit | 119 | 130 | 0 | 118 |
| fixed-code run (19.5 ns) | 442 | 462 | 519 | 414 |
| 43 reference cycles (172 ns) | 3804 | 3427 | 4370 | 3740 |
| whole bench | 5675 | 5342 | 6153 | 5560 |
| wall time (minutes) | 96 | 90 | 106 | 94 |

The loop deck holds 828 transistors (DCO 194, TDC 450, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder. It shows the tt run above, reanalysed with the fitted settle point (start 45.4 ps), on the schematic and in the model.

## Known weaknesses

- The bench as committed (reference at the pin, slipped counts taken off the offset, settle point fitted) has not finished a run. The figures above come from the runs before those changes and from a reanalysis of their tables.
- The bench takes 89 to 103 minutes of one core a corner here, and the 45 minutes aimed at are out of reach without weakening a figure. The 43 reference cycles alone take 57 to 73 minutes: about 86,000 steps of 2 ps on 828 devices at 40 to 51 ms a step. A coarser step biases the TDC words, and fewer cycles would shorten the recovery, the residual window or the hold after the stop. The setup before the loop run takes 30 to 32 minutes, of which the TDC measurement is half.
- The band check measures from 4 to 8 ns, while the bias still settles, so it reads about 0.9 MHz low at tt and the fixed-code run lands one or two fine units above the preset. The cycle-1 edge is then scaled by the ratio of the frequencies, which was good to 0.3 ps in these runs.
- The DCO gain at ff is 0.590 MHz per fine LSB over four units from fine 17, against 0.728 from one unit in the previous release.
- The loop bench has been run at N = 16 only. `make loop-every-n` has not been run.
