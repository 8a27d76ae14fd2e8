# Loop model and waveform measurements

The model is a Python package (`model`) that holds the loop in the z-domain, a cycle-based loop with both quantisers, and the linear noise budget. The waveform measurements that the benches use are in `benches/measure.py`. Both are product code with their own tests.

## Z-domain loop

We sample the loop once per reference period. The TDC gives the phase error in LSB, e = (t_fb - t_ref) / t_lsb, positive when the feedback lags. The PI filter runs y[n] = y[n-1] + (alpha + rho) e[n] - alpha e[n-1] in fine LSB. One fine LSB held over one period moves the feedback edge by K = T k_dco / (f_dco t_lsb) TDC LSB, and a rising code pulls the edge earlier.

The latency is placed after the filter. The TDC word is registered at the `clk_dig` edge half a period after `fb`, the filter word one `clk_dig` later, and `code_hold` and the thermometer decode are combinational, so the code moves 1.5 periods after the feedback edge that it answers. The next edge sees only half a period of the new code. The DCO and divider therefore give

    P(z) = K z^-2 (1 + z^-1) / 2 / (1 - z^-1)

and the open-loop gain is L(z) = D(z) P(z). At the crossover this acts as two whole reference periods of delay on a continuous integrator. `Loop.code_delay` (default 1.5 periods) moves the placement if a register is added in the code path. A value of 2.5 costs 3.5 degrees of margin at 2.4 MHz.

`filter_gains(t_lsb, k_dco, f_dco, t_ref, crossover_hz=2.4e6, zero_hz=0.45e6)` places the filter zero z = alpha / (alpha + rho) at exp(-2 pi zero_hz t_ref) and then scales alpha so that |L| = 1 at the crossover. The result does not depend on the block figures beyond their product K, so the phase margin and the -3 dB frequency are the same for every corner once the gains are normalised.

| figure (model, `python3 -m model` defaults) | value |
|---|---|
| alpha, rho at t_lsb 12 ps, k_dco 1.0 MHz, 4.0 GHz | 0.7076, 0.00805 |
| unity-gain frequency | 2.400 MHz |
| phase margin | 72.5 degrees |
| closed-loop -3 dB frequency | 3.19 MHz |
| closed-loop peaking | 1.10 dB |
| loop gain 0.9 and 1.1 times nominal: crossover | 2.17 and 2.63 MHz |
| loop gain 0.9 and 1.1 times nominal: phase margin | 72.0 and 72.7 degrees |
| loop gain 0.9 and 1.1 times nominal: -3 dB frequency | 2.87 and 3.51 MHz |

Note that the -3 dB frequency at 0.9 times nominal gain is 2.87 MHz, a little below the 2.9 MHz given in the Loop section of the architecture, and still inside the specification's 2 to 4 MHz.

## Loop after normalisation

The rows `cold_start`, `bandwidth`, `bandwidth_3db` and `phase_margin` come from the end of bench `blocks`, at every corner and with doubled wire loads (`benches/blocks/calibration.py`). The logic is started cold in Icarus around the logic bench's plant (`model/plant.py`), fitted to the corner's band 0 and band 255 frequencies, mean fine LSB at 4 GHz and TDC LSB, once at N = 12 and once at N = 16. The plant takes the slowest band 0 point and the fastest band 255 point, which are fine 0 and fine 63 unless the DCO bench finds the fine bank reversed (`dco_fine_sign` = -1). Such a plant is built with `fine_sign` = -1, so a bank wired the wrong way leaves the calibration unable to lock.

The bench runs its block parts side by side, with at most three ngspice runs at once (one thread each, fewer with `BLOCKS_JOBS`), and the cold starts after them. Each run's own CPU time is taken from its rusage, so a part's figure is unaffected by the parts beside it. The bench prints every part's CPU, the sum over all ngspice runs (`blocks_spice_cpu_s`), the cold starts' CPU and the wall time apart, and writes each run's CPU, time points and iterations to `runs.csv` in its folder. The lock time is taken from reset release to the lock flag, and the normalisation factor is read from the GAIN register after lock. The loop figures then come from the register gains (ALPHA and RHO as the RTL resets them) times that factor, on the loop-gain product of the corner's measured DCO table and TDC LSB rather than the plant's. That product uses the mean fine LSB of the band whose range holds N f_ref and is centred nearest to it. So a plant that strays from the transistors, or a calibration that measures wrongly, moves these figures, and a start that does not lock prints the cold-start run's length (10.2 us) and no loop figures. Each row takes the worse of the two ratios, and for the two-sided bandwidth rows the figure nearer to a limit.

Schematic blocks and model, from `benches/characterise.py blocks` run alone at each point in separate folders (six at once), with the TDC LSB at the bench's own 5 ps step.

| corner | cold start (us), N = 12 / 16 | factor, N = 12 / 16 | product, logic / blocks, N = 16 | bandwidth (MHz) | -3 dB (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | 6.29 / 7.20 | 1.366 / 1.021 | 0.0519 / 0.0518 | 2.40 | 3.27 | 72.5 |
| ss | 6.88 / 7.95 | 1.596 / 1.195 | 0.0443 / 0.0441 | 2.39 | 3.21 | 72.5 |
| ff | 6.42 / 6.94 | 1.065 / 0.780 | 0.0680 / 0.0667 | 2.36 | 3.29 | 72.4 |
| tt, doubled wire loads | 6.73 / 7.36 | 1.783 / 1.343 | 0.0395 / 0.0389 | 2.37 | 3.15 | 72.4 |
| ss, doubled wire loads | 6.96 / 8.07 | 2.192 / 1.643 | 0.0323 / 0.0318 | 2.36 | 3.20 | 72.4 |
| ff, doubled wire loads | 5.88 / 7.05 | 1.441 / 1.047 | 0.0506 / 0.0498 | 2.36 | 3.33 | 72.4 |

The limits are 10 us, 2 to 4 MHz and 55 degrees. The factors run from 0.78 to 2.19, inside the 0.25 to 4 of CAL_FAIL. The logic's product differs from the blocks' by 1.9% at N = 16 at worst (ff), and by 4.3% at N = 12 at ff with doubled wire loads, where the plant's straight period line fits the band map least well. The phase margin hardly moves, because normalisation restores the product that the gains were designed for. The cold starts add 11 s of CPU to the bench.

## Cycle-based loop

`cycle_loop(loop, cycles, lock_code, start_error_s=60e-12, start_word=None, ring_residue=0.0, ...)` steps the same loop one reference period at a time with both quantisers:

- The gated ring keeps its phase between conversions and counts the magnitude of each interval. Its word is the change of floor(ring phase), so its error is shaped to first order while the feedback edge stays first.
- The decode follows the logic: e = 16 - D with the feedback first and 16 + D otherwise, and the first word after a start only reloads T and gives e = 0.
- The filter uses gains with 16 fractional bits, rounds each step to 10 fractional bits with halves upward, and saturates at 0 and 63 + 1023/1024.
- The DCO takes the integer part of the word. `lock_code` is the fractional fine code at which it runs at exactly N f_ref.

The run starts at the lock point plus the phase step, with the filter word and ring residue given (the word defaults to the lock code at the filter's resolution, as the preset load does). It returns the per-cycle phase error t_fb - t_ref, the filter input, the word and the code. The lock point is -(16 t_lsb - offset), because the loop regulates the word to the set point with the feedback first. `phase_recovered_s(phase_error_s, lock_s, cycles=30)` gives the phase recovered toward the lock point over the first 30 cycles, which is the figure compared with the transistor loop.

With the defaults above and a lock code of 31.37, a 60 ps lagging step recovers 49.4 ps in 30 cycles and a 60 ps leading step 64.6 ps (model). Without the quantisers both directions recover 56.7 ps, so the difference comes from the quantisers, and the 20% agreement with the transistor loop must be judged on the step direction that the loop run uses. The first code change has the sign of the step in both directions, and a 2000-cycle run settles to within 0.01 ps of the lock point on average.

The option `tdc="ideal"` removes the TDC quantiser and `integer_code=False` the DAC quantiser. `tdc="white"` gives an unshaped TDC with a fresh uniform error every conversion, which is the model behind the flat in-band floor.

## Noise budget

Each source reaches the output through its own transfer function. Every figure is a two-sided L(f) in rad^2/Hz at the DCO output, and every jitter figure is an estimate.

| source | model | transfer to the output |
|---|---|---|
| reference | -140 dBc/Hz at 10 kHz falling at 20 dB/decade to a -155 dBc/Hz floor (assumed profile) | N^2 L/(1+L) |
| TDC quantisation | (2 pi)^2/12 (t_lsb f_dco)^2 / f_ref, times \|1 - z^-1\|^2 for the gated ring | L/(1+L) |
| DAC quantisation | 1/12 fine LSB^2 per sample, white | P/(1+L), scaled by 2 pi t_lsb f_dco |
| DCO | f_dco^3 sigma^2 / f^2 from the per-period jitter, times (1 + f_corner/f) | 1/(1+L) |

The two quantisers are not independent near lock, because the integer code and the TDC settle into a limit cycle. `noise_budget` therefore takes the quantiser jitter from a cycle-based run (`cycle_jitter_s`, a periodogram of the phase error integrated over the band) and adds it to the reference and DCO terms. The linear TDC and DAC terms are still listed for reading. The band is 10 kHz to 100 MHz.

| jitter estimate (model, `python3 -m model` defaults) | ps rms |
|---|---|
| reference | 0.04 |
| TDC quantisation, linear | 0.15 |
| DAC quantisation, linear | 0.89 |
| DCO at -90 dBc/Hz at 1 MHz, flicker corner 1 MHz (assumed) | 1.93 |
| both quantisers, cycle-based loop (fine LSB 1.0 MHz, TDC LSB 12 ps), worst of eight lock-code fractions | 3.00 |
| total of reference, DCO and cycle-based quantisers | 3.57 |

The quantiser figure depends on where the lock code falls between two integer codes. Over lock codes of 31.1, 31.37, 31.5 and 31.93 the cycle-based loop gives 0.3 to 1.25 ps at a fine LSB of 0.5 MHz with a 10 ps TDC LSB, 1.25 to 2.89 ps at 1.0 MHz and 12 ps, and 3.0 to 6.4 ps at 2.5 MHz and 25 ps (model, 32,768 cycles after 2000 of settling). The worst cases agree with the 1.2, 2.7 and 6.5 ps given in the Loop section of the architecture. A budget must take the worst lock code, since the code at lock is not chosen, so `python3 -m model` keeps the worst of eight fractions (k/8 + 1/16) above the integer part of `--lock-code`.

## Waveform measurements

Every function takes numpy arrays as read from ngspice `wrdata` files and raises ValueError on empty or unequal arrays, NaN, time that is not strictly increasing, too few edges for the figure, or a signal that never crosses its level.

| function | returns |
|---|---|
| `rising(time, value, level)`, `falling(...)`, `crossings(..., direction)` | crossing times, linearly interpolated |
| `periods(edges)`, `frequency_hz(edges)` | intervals (s), mean frequency over whole periods |
| `duty(time, value, level)` | mean high share of every whole rise-to-rise period |
| `phase_errors(reference_edges, feedback_edges)` | t_fb - t_ref for every feedback edge, paired with the nearest reference edge, NaN where none lies within half a period |
| `correction_sign(error_times, errors, code_times, codes, target=0.0)` | +1 when the first code change drives the mean error before it toward target, else -1 |
| `divide_counts(dco_edges, feedback_edges)`, `divide_error(..., n)` | DCO rising edges in each [fb[i], fb[i+1]), worst \|count - N\| |
| `tdc_running_sum(words, intervals_s, lsb_s, offset_s, present=None)` | largest \|running sum of word LSB - interval - offset\| over the present cycles, in LSB |
| `mean_power(time, current, voltage, start, stop)` | mean of -v i over the window (W), with ngspice's source current sign |
| `shortest_pulse(time, value, level, span=3)` | shortest high or low pulse over the median period within three edges |
| `lor_delay(reference_edges, flag_edges)` | flag rise after the first missing reference edge, in reference periods |

A window with negative mean power raises, because it means the current was passed with the wrong sign.

## Tests

`tests/test_measure.py` checks each function on a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a swapped sign, with unequal values in both orders where a worst is picked, and with garbled input that must raise. `tests/test_model.py` checks:

- the flat in-band floor of an unshaped TDC against the closed form (within 0.05 dB at 10 to 40 kHz), and again from a 262,144-cycle run of the cycle-based loop with `tdc="white"` (within 1 dB at 10 to 100 kHz, seed 3)
- the -20 dB/decade slope of an unlocked ring, from the formula and from a seeded random walk of 2^20 periods (Welch estimate, 1 to 20 MHz)
- the gains at three sets of block figures: crossover within 2% of 2.4 MHz, 72 +/- 1.5 degrees, -3 dB frequency within 5% of 3.2 MHz, and the 0.9 to 1.1 gain spread
- the cycle-based loop against the z-domain error transfer with both quantisers off (within 0.1% at 0.3, 2.4 and 8 MHz), and a 60 ps step in both directions recovered with the right sign

All 36 tests pass in 5.5 s of CPU (`python3 -m pytest -q tests/test_measure.py tests/test_model.py`). The figure run `python3 -m model` takes 4.1 s of CPU.

## Known weaknesses

- The block figures are planning values (TDC LSB 12 ps, fine LSB 1.0 MHz at 4.0 GHz, L(1 MHz) of -90 dBc/Hz, flicker corner 1 MHz). The fits to the block benches at each corner are not in the package yet, so no figure above belongs to a corner.
- The cycle-based loop sees the phase only at the feedback edges. The ramp of the DCO phase inside a reference period, while the code sits between two values, is not in its jitter figure.
- The ring model has no TDC nonlinearity, dead zone or static offset spread between edge orders. The `tdc_offset_s` argument takes one offset for both.
- The DCO noise model is white period jitter with a flicker corner. The impulse sensitivity and `.noise` figures of the DCO bench must replace the assumed -90 dBc/Hz and 1 MHz corner.
- The code delay of 1.5 periods assumes `clk_dig` rises half a period after `fb`. A later `clk_dig` adds delay and takes about 0.35 degrees of margin per tenth of a period.
- Eight lock-code fractions can miss the worst case that lies between them.
