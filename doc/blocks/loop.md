# Loop run on transistors

The loop run closes the whole PLL on transistors at one corner: the DCO, TDC, divider, bias and output gate and buffer as schematic netlists, and the loop logic as RTL in ngspice's `d_cosim` under Icarus. It starts in lock at N = 16 (4.0 GHz) with the feedback 60 ps late, and it is bench `loop` of `signoff/sampling_clock.toml` (`benches/characterise.py loop`, code in `benches/loop.py`, deck in `benches/decks/loop.sp`).

## How the run is set up

Every step below is made again in each run, at the run's own corner, because benches share no results.

1. The TDC's LSB and offsets come from the TDC bench run at the loop deck's own step (2 ps), integration method and options, with `ref` and `fb` driven by the divider's own `fb` gates (`div_nand3` and `div_inv4`), as in the loop deck. A short interval sweep in both edge orders gives the LSB and the reference-first offset, and 24 conversions paced at 4 ns over the loop's own intervals give the feedback-first offset at lock, as the slope of their running sum (the TDC note, section "At the loop's step").
2. The DCO bench's fit gives a first band and fine code for 4.0 GHz.
3. A fixed-code run of the loop deck, with the logic replaced by sources at that code, gives the frequency at the integer code and at the next one, at the deck's own step and loads and with the bias block in place. If 4.0 GHz lies outside that pair, the block fit is repeated with its target scaled by the ratio the deck measured, and the fixed-code run is repeated in the new band. The fractional fine code for exactly 4.0 GHz and the DCO gain in Hz per fine LSB come from this run.
4. Alpha and rho are set by the model for a 2.4 MHz crossover and a zero at 0.45 MHz with the measured TDC LSB and DCO gain, and the RTL is compiled with the preset band, the whole 16-bit filter word (integer and fractional fine bits), the gains and N = 16.
5. The reference edges are placed on the settled feedback edges of the fixed-code run at the integer code, offset by the locked phase (16 LSB less the fb-first offset) and by 60 ps, so the feedback lags by 60 ps.

The deck holds every block on its own supply for the power figure. Logic outputs enter the blocks through `dac_bridge` with 20 ps edges and 2 kOhm, the TDC outputs and `clk_dig` reach the logic through `adc_bridge`, and the reference enters the TDC through a copy of the divider's `fb` gates fed from a 20 ps source through 2 kOhm. The DCO ring and the TDC ring, counter and flags start from `.ic`, and the deck sets `rshunt` so that the TSPC flops have an operating point. A 10 ps power-on pulse loads the preset codes into the logic's registers, reset is released at 0.2 ns, and the logic enters LOCKED at the fourth `clk_dig` edge. Cycle 1 is the conversion read on that edge. The reference runs for 32 cycles from there and stops for the last 8 of the 40. The step is held at 2 ps with trapezoidal integration.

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
| `model_error_pct` | difference of the phase recovered over cycles 1 to 31 between the model's cycle-based loop (same preset, gains and start error) and the transistors, as a share of the transistors' |
| `start_error_ps`, `start_error_ppm` | phase error at cycle 1, and the feedback frequency error before the first code change (printed only where three feedback periods pass before it) |
| `sign_flips` | reference-present conversions read with the reference first |

## Results

Runs: `benches/characterise.py loop` run alone at tt, ss, ff and tt with doubled wire loads (`SIGNOFF_CORNER` and `SIGNOFF_CWIRE` set, each in its own folder, four at once on eight cores), all on the schematic, with the TDC measured at the loop's step. CI's own run prints the figures of the release.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `residual_phase_ps` | 3.38 | 6.17 | 9.38 | 5.03 | 30 |
| `correction_sign` | +1 | +1 | +1 | +1 | +1 |
| `divide_error` | 0 | 0 | 0 | 0 | 0 |
| `tdc_sum_error_lsb` | 1.49 | 1.62 | 2.17 | 1.52 | 2 |
| `lor_flag_periods` | 1.50 | 1.50 | 1.50 | 1.50 | 4 |
| `hold_error_pct` | 0.022 | 0.010 | 0.064 | 0.008 | 2 |
| `power_mw` | 4.39 | 2.79 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct` | 4.56 | 2.56 | 1.74 | 0.33 | 20 |
| `start_error_ps` | 28.6 | 29.3 | 111.1 | 24.6 | |
| `tdc_stop_positions` | 13 | 12 | 11 | 13 | |
| preset band, fine | 178, 37.88 | 233, 21.43 | 144, 16.73 | 178, 44.81 | |
| DCO gain (MHz per fine LSB) | 0.608 | 0.720 | 0.728 | 0.618 | |
| TDC LSB at 2 ps (ps) | 11.45 | 15.78 | 8.78 | 15.53 | |
| TDC offset at lock (ps) | 158.3 | 232.0 | 111.7 | 219.9 | |

The running sum of the TDC words now stays flat over the run at every corner: at tt it moves between -1.1 and +1.5 LSB, the quantisation of the ring and the spread of its stage delays. At ff the run starts 111 ps late, so its first words (82 ps reference first at the pins, 2 to 5 LSB) lie beyond the intervals of the paced conversions. The first of them reads 1.7 LSB high and the sum keeps that step, which takes it to 2.17 LSB.

The loop deck holds 828 transistors (DCO 194, TDC 450, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer. In these runs the bench took 4902 s of one core at tt, 4734 s at ss, 5464 s at ff and 4898 s at tt with doubled wire loads. Of that the 43 cycles took 3331, 3082, 3855 and 3254 s, the TDC measurement at 2 ps about 11 minutes, and the block fit and two fixed-code runs of 7 minutes each the rest.

A whole `.ci/run` on a fresh clone, with all ten bench runs at once on eight cores, gave the same loop figures to the last digit. There the bench took 5118 s of one core at tt, 4829 s at ss, 5563 s at ff and 4988 s at tt with doubled wire loads, and `.ci/run` took 101 minutes.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder.

## Known weaknesses

- The start error is 25 to 29 ps at tt and ss and 111 ps at ff, not 60 ps. At ff the fixed-code run switches its fine code at 13.0 ns, before the fourth feedback edge (13.04 ns), so the reference is placed on three edges that include the divider's first period, which is 245 ps long. At tt and ss the rest of the error is not explained yet.
- The bench takes 79 to 91 minutes of one core a corner with four runs at once, against about 50 in the first loop. The TDC measurement at 2 ps costs about 7 minutes more than at 5 ps, and the 43 cycles took 51 to 64 minutes here against 31 to 40 before.
- At ss the divider's start brings LOCKED one reference cycle sooner, so 33 reference cycles follow LOCKED before the stop there.
