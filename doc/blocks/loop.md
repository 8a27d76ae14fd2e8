# Loop run on transistors

The loop run closes the whole PLL on transistors at one corner: the DCO, TDC, divider, bias and output gate and buffer as schematic netlists, and the loop logic as RTL in ngspice's `d_cosim` under Icarus. It starts in lock at N = 16 (4.0 GHz) with the feedback 60 ps late, and it is bench `loop` of `signoff/sampling_clock.toml` (`benches/characterise.py loop`, code in `benches/loop.py`, deck in `benches/decks/loop.sp`).

## How the run is set up

Every step below is made again in each run, at the run's own corner, because benches share no results.

1. The TDC's LSB and static offsets for both edge orders come from the interval sweep of the TDC bench, with `ref` and `fb` driven by the divider's own `fb` gates (`div_nand3` and `div_inv4`), as in the loop deck.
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

Runs: `make sim BENCH=loop CORNER=tt` (tt, and tt with doubled wire loads) and `benches/loop.py` run alone at ss and ff, all on the schematic. The figures below were computed from those runs' waveforms with the TDC offset measured as the bench now measures it (conversions paced as in the loop); the preset start used fixed-code sources that did not yet copy the bridges' start, which left the start error near 100 to 150 ps rather than 60 ps.

| figure | tt | ss | ff | tt, doubled wire loads | limit |
|---|---|---|---|---|---|
| `residual_phase_ps` | 14.8 | 21.5 | 3.9 | 10.9 | 30 |
| `correction_sign` | +1 | +1 | +1 | +1 | +1 |
| `divide_error` | 0 | 0 | 0 | 0 | 0 |
| `tdc_sum_error_lsb` | 9.8 | 17.3 | 5.6 | 2.0 | 2 |
| `lor_flag_periods` | 1.50 | 1.50 | 1.49 | 1.50 | 4 |
| `hold_error_pct` | 0.05 | 0.05 | 0.05 | 0.05 | 2 |
| `power_mw` | 4.39 | 2.79 | 6.79 | 4.40 | 30 (tt) |
| `model_error_pct` | 2.6 | 5.8 | 6.1 | 0.03 | 20 |
| `start_error_ps` | 115 | 147 | 97 | 112 | |
| preset band, fine | 178, 37.9 | 233, 21.4 | 144, 16.7 | 178, 44.8 | |
| DCO gain (MHz per fine LSB) | 0.617 | 0.718 | 0.598 | 0.620 | |
| TDC LSB (ps) | 11.73 | 15.88 | 9.11 | 15.62 | |

The ff and the doubled-wire TDC figures come from the earlier offset method (the fitted intercept of the interval sweep).

The loop deck holds 828 transistors (DCO 194, TDC 450, divider 110, bias 17, gate and buffer 57) and 4 in the reference buffer. The 43 cycles took 31 to 40 minutes of one core, and the whole bench 48 to 56 minutes with its TDC sweep, DCO fit and two fixed-code runs.

![Phase error of the loop run at typical](loop_transient.png)

The picture is made by `benches/plot_loop.py` from the `phase_error_ps.txt` that the run leaves in its folder.

## Known weaknesses

- The running sum of the TDC words misses its limit: each word carries a bias of 3 ps at tt and about 8 ps at ss against the offset that the TDC bench measures, with the same drivers and the same 4 ns pacing. The cause is not found. The clear pulse of `clk_dig` and the TDC bench's clear differ in width and edge, and that is the next thing to try.
- The fixed-code run now copies the bridges' start (every logic output at 0 until 1.6 ps, then a 20 ps ramp); a check at tt put its feedback edges within 17 ps of the loop run's, against 70 ps before. The rest of the start error is not explained yet.
- At ss the divider's start brings LOCKED one reference cycle sooner, so 33 reference cycles follow LOCKED before the stop there.
