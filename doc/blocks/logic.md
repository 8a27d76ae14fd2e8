# Loop logic

The loop logic runs on `clk_dig` from the divider and closes the loop between the TDC and the DCO. It decodes each TDC word into a phase error, filters it with a proportional-integral filter, keeps a short history of the fine word for a loss of reference, and drives the DCO codes, the divider setting, the bias enable and the output gate enable. This first release holds the states RESET, LOCKED and HOLD and a preset start. Band search, gain normalisation, the lock monitor and the register bus come later, and the state encoding already has room for them.

| module | function |
|---|---|
| `tdc_decode` | T = 16 count + position, D = (T - T_previous) mod 512, phase error against the set point of 16 LSB |
| `loop_filter` | y[n] = y[n-1] + (alpha + rho) e[n] - alpha e[n-1] on a 16-bit word |
| `code_hold` | four-deep history of the filter word, restores and freezes it on loss of reference |
| `ref_monitor` | loss-of-reference flag in LOCKED, release after 64 returning conversions |
| `adpll_logic` | top: reset and code synchronisers, state register, band register, thermometer, bias and gate |
| `adpll_cosim` | wrapper for ngspice `d_cosim` under Icarus |

## Normal operation

On every rising edge of `clk_dig` the TDC word is sampled. It is used only when `valid` and `ready` are both high. The position comes from the Johnson code on `phase[7:0]` by counting ones (16 minus the count when `phase[7]` is set), which keeps the decode monotonic if one phase bit is caught mid-transition. The complement bits `phase[15:8]` are not used. A ring that ran only a step or two can read one step back, which wraps D to just under 512, so a D of 480 or more is taken as D - 512. The error is e = 16 - D with the feedback first (`early` high, the normal case at lock) and e = 16 + D with the reference first, so a positive error means the feedback lags and raises the code. The first usable word after reset, and after any word that was not used, only reloads T_previous and gives no error, because the ring ran on while the word was not read.

The filter moves only on a valid error and only in LOCKED. Its word has 6 integer and 10 fractional fine bits and saturates at 0 and at 63 + 1023/1024. The gains `alpha` and `rho` are unsigned with 4 integer and 16 fractional bits (fine LSB per TDC LSB), so alpha can reach 15.99 and rho has a step of 1.5e-5. The increment is computed exactly in units of 2^-16 and rounded to the nearest word LSB (half rounds up) before it is added. The fine thermometer turns on units 0 to k-1 for the integer code k of the applied word.

A word sampled at edge n gives its error after edge n and moves the filter word and the fine thermometer at edge n+1. With `clk_dig` half a reference period after `fb`, the code therefore changes 1.5 periods after the feedback edge that was measured. The band register is loaded only by reset and preset in this release.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| `clk_dig` | 1 | in | logic clock from the divider, rising edge |
| `rst_n` | 1 | in | reset, asynchronous assertion |
| `por` | 1 | in | power-on, active high |
| `count` | 5 | in | TDC counter |
| `phase` | 16 | in | TDC phase register, `phase[7:0]` Johnson code |
| `early` | 1 | in | feedback edge came first |
| `valid`, `ready` | 1 each | in | TDC word complete and settled |
| `preset_en` | 1 | in | start in LOCKED from the preset |
| `preset_band` | 8 | in | band for the preset start |
| `preset_fine` | 16 | in | whole filter word for the preset start |
| `alpha`, `rho` | 20 each | in | filter gains, 4 integer and 16 fractional bits |
| `n_p_sel`, `n_s` | 2, 1 | in | divider setting, P = 6 + p_sel, N = 2P + S |
| `band` | 8 | out | DCO band |
| `fine` | 64 | out | DCO fine thermometer |
| `p_sel`, `s` | 2, 1 | out | registered divider setting |
| `bias_en` | 1 | out | bias block enable |
| `gate_en` | 1 | out | output gate enable |
| `gate_clr` | 1 | out | output gate power-on clear, set by `por`, released two `clk_dig` edges after `bias_en` |
| `lock` | 1 | out | high in LOCKED |
| `lor` | 1 | out | loss-of-reference flag |
| `hold` | 1 | out | fine word held |
| `phase_error` | 11 | out | filter input, TDC LSB, two's complement |
| `fine_code` | 6 | out | integer part of the filter word |

| parameter | default | meaning |
|---|---|---|
| `RESET_BAND` | 128 | band loaded by power-on and by reset |
| `RESET_FINE` | 16'h8000 (32.0) | filter word loaded by power-on and by reset |
| `RESET_P_SEL`, `RESET_S` | 1, 0 (N = 14) | divider setting from power-on to the first `clk_dig` edge |

The state is a 4-bit register: RESET 0, BIAS_WAIT 1, BAND_SEARCH 2, GAIN_CAL 3, ACQUIRE 4, LOCKED 5, HOLD 6, NO_REF 7, CAL_FAIL 8. Only RESET, LOCKED and HOLD are reached now.

## Reset, power-on and preset start

Reset clears `gate_en` at once. The band and the filter word never take an asynchronous reset. The reset reaches them through two more `clk_dig` flops, so they move to band 128 and fine 32.0 at the third edge after `rst_n` falls, at least two periods after the gate enable dropped. The rest of the logic is reset asynchronously and released through a two-flop synchroniser.

`por` is the only input that loads the codes asynchronously, because it also clears `bias_en` and so raises `gate_clr`, which holds the gate shut. It loads the band, the filter word and the divider setting from the parameters. `bias_en` is a latch that is cleared by `por` and set while reset is asserted with `por` low. A reset alone therefore never stops the bias, and the DCO keeps running to clock the synchronisers. No `clk_dig` edge is needed to set it, which avoids a start-up deadlock if the DCO does not run without bias. The output gate's flops and latch are dynamic, so `gate_clr` stays high after `bias_en` rises until two `clk_dig` edges have passed, when the DCO has run long enough to write every storage node of the gate.

With `preset_en` high, counting edges from the release of `rst_n`:

| edge | event |
|---|---|
| 1 | first reset synchroniser flop set |
| 2 | logic out of reset, code reset still asserted |
| 3 | last reset code load, code reset released |
| 4 | band = `preset_band`, filter word = `preset_fine`, state LOCKED, `lock` high; first usable TDC word reloaded at edge 3 gives its first error here |
| 5 | `gate_en` high, first filter step |

With `preset_en` low the logic waits in RESET at the reset code with the gate off.

## Loss of reference and hold

In LOCKED, `lor` rises on the edge that samples the second consecutive conversion with `valid` low, which is 1.5 reference periods after the missing reference edge. A conversion that is valid but not ready is not counted as missing. `code_hold` then switches the applied word to the one that was applied when the first invalid conversion was sampled, and stops its history. The filter has not moved since that conversion, because invalid words give no error. The state goes to HOLD one edge later, `lock` falls, and the gate stays enabled at the held code. If the flag comes more than three conversions after the first miss, the oldest kept word is restored.

After 64 consecutive usable conversions `lor` clears, the filter is loaded with the held word, the hold is released and the state returns to LOCKED.

## Co-simulation wrapper

`adpll_cosim` wraps `adpll_logic` for ngspice `d_cosim` with Icarus. The Icarus bridge of `d_cosim` keeps a single 32-bit word for each port, so the outputs are split into `dout3` to `dout0` of at most 32 bits. The bridge lists the ports in declaration order and each port from its top bit, so the nodes run from `dout[97]` down to `dout[0]`, as they would for one vector. In preset mode the power-on and reset code equals the preset, so the DCO sees the preset from time 0 and is not moved by the reset sequence.

| macro | default | meaning |
|---|---|---|
| `PRESET_EN` | 1'b1 | preset start |
| `PRESET_BAND` | 8'd128 | preset band |
| `PRESET_FINE` | 16'h8000 | preset filter word (32.0) |
| `ALPHA` | 20'd39322 | 0.6 fine LSB per TDC LSB |
| `RHO` | 20'd446 | 0.0068 fine LSB per TDC LSB |
| `P_SEL`, `S` | 2'd1, 1'b0 | N = 14 |

The default gains are placeholders of the right order for a 1.0 MHz fine LSB at 4 GHz and a 10 ps TDC LSB. The loop bench passes its own fit, for example `iverilog -g2012 -DPRESET_BAND=8'd150 -o adpll.vvp rtl/*.sv -s adpll_cosim`.

| `din` bits | signal |
|---|---|
| 0 | `clk_dig` |
| 1 | `rst_n` |
| 2 | `por` |
| 7:3 | `count[4:0]` |
| 23:8 | `phase[15:0]` |
| 24 | `early` |
| 25 | `valid` |
| 26 | `ready` |

| `dout` bits | port | signal |
|---|---|---|
| 7:0 | `dout0` | `band[7:0]` |
| 71:8 | `dout0` to `dout2` | `fine[63:0]` |
| 73:72 | `dout2` | `p_sel[1:0]` |
| 74 | `dout2` | `s` |
| 75 | `dout2` | `bias_en` |
| 76 | `dout2` | `gate_en` |
| 77 | `dout2` | `gate_clr` |
| 78 | `dout2` | `lock` |
| 79 | `dout2` | `lor` |
| 80 | `dout2` | `hold` |
| 91:81 | `dout2` | `phase_error[10:0]`, two's complement |
| 97:92 | `dout2`, `dout3` | `fine_code[5:0]` |

The instance lists each vector from its top bit. These lines are taken from the smoke deck (tests/cases/cosim_smoke.sp), which runs:

```
.model tobits adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15
+ t_rise=20p t_fall=20p
.model cosim d_cosim simulation="ivlng" sim_args=["adpll.vvp"] delay=1p

Alogic [ d_ready d_valid d_early d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7
+ d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_por d_rst_n
+ d_clk_dig ] [ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_err10 d_err9 d_err8 d_err7
+ d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0 d_hold d_lor d_lock d_gate_clr d_gate_en
+ d_bias_en d_s d_psel1 d_psel0 d_fine63 ... d_fine0 d_band7 d_band6 d_band5 d_band4 d_band3
+ d_band2 d_band1 d_band0 ] cosim
```

Every fine node is listed in the deck, from `d_fine63` down to `d_fine0`. Notes for a deck:

- `sim_args` is a path from the folder where ngspice runs.
- `delay` is the output delay of the logic after an input event. The `d_cosim` default is 1 ns, so it must always be set.
- `por` must be high at time 0 with `rst_n` low. Without it the codes and the divider setting are unknown (0.35 V from the bridges) until the third `clk_dig` edge. Note that `bias_en` is low for as long as `por` is high, so the loop run keeps the pulse to 10 ps.
- The TDC outputs and `clk_dig` go through bridges with the same delay, so a word is read before the clear that the same `clk_dig` edge starts in the TDC.

## Results

Run: `python3 -m pytest -q tests/test_rtl.py` with Icarus 13, Verilator 5.046 and ngspice 45. All 11 tests passed, in 0.8 s of CPU for the whole file.

| test | checks | result |
|---|---|---|
| `tdc_decode_tb` | reload after reset, both edge orders, all 16 positions, wrap of T modulo 512, word before `ready`, skipped word and its reload, largest errors (D = 479), a word read one step back (D = 511) | PASS |
| `loop_filter_tb` | 40-cycle step response against the integer difference equation and within rounding of the ideal PI, step back, negative errors, unused words, hold, saturation at both ends, power-on word | PASS |
| `ref_monitor_tb` | no flag outside LOCKED, none on single misses, flag on the edge of the second miss, release after exactly 64 good words | PASS |
| `code_hold_tb` | restored word is the one applied at the first invalid conversion, for flags one, two and three edges after it, freeze, release | PASS |
| `logic_reset_tb` | no unknown output bit after reset with and without `por`, `gate_en` drops at once, code moves only at the third edge after reset, `bias_en` kept by reset | PASS |
| `logic_preset_tb` | preset start edge by edge, loop direction for both signs, loss of reference and restored word, return to LOCKED | PASS |
| `cosim_map_tb` | every field of `dout` under non-default macros | PASS |
| lint | `verilator --lint-only -Wall` for `adpll_logic` (with `-Wno-DECLFILENAME`) and for `adpll_cosim` | clean |
| `cosim_smoke` | ngspice with `d_cosim`: `bias_en` rises 0.22 ns after `por` falls, `lock` at 14.02 ns (edge 4), `gate_en`, `fine40` and `fine_code[3]` at 18.02 ns (edge 5), `band7` at 0.7 V | PASS, 0.4 s CPU |

Each test was also run against a deliberately changed copy of the RTL to show that it fails: a hold that restores the current word, a swapped `early` sign, a doubled alpha in the proportional term, a flag on a single miss and a code synchroniser of one flop were all caught.

The block is RTL only. It has no transistors, and synthesis and the OpenROAD flow have not been run yet.

## Rules for the parts not built yet

The sequencer, band search, gain calibration, lock monitor and the NO_REF path of the reference monitor are not built. The cases below were found on the plan, and each rule is part of the description of the part that will carry it.

- **Unusable words with a live reference.** A reference that returns, or a start, at a phase where the word is read with `valid` low and the next clear removes the new edge can repeat for hundreds of cycles, because the held code moves the phase by 1 ps a cycle or less. When the Gray window count shows a live reference and four successive words are unusable, the sequencer inverts `s` for single feedback cycles until a word is usable, and then restarts the measurement. The logic bench sweeps the initial and the return phase.
- **Fine range at lock.** In LOCKED, when the fine code comes within 4 units of either end, the band steps by one toward it and the filter word moves back by the band-to-fine ratio measured during the band search, in the same `clk_dig` cycle. The logic bench runs a DCO that drifts by 5% in frequency over 10 us.
- **Last step of the band search.** The step chosen from the TDC phase drift moves as many bands as the measured error needs and repeats until the error is within half a band; CAL_FAIL is decided only after it. The logic bench sweeps the starting phase at ff with N = 12.
- **Reference lost again during re-acquisition.** In ACQUIRE entered from HOLD, loss of reference is flagged after two `clk_dig` cycles without Gray-count movement, and the state returns to HOLD with the last held code, never to the band search. The logic bench interrupts the reference twice.

## Known weaknesses

- Only RESET, LOCKED and HOLD exist. Without a preset the logic stays in RESET with the gate off.
- The fine thermometer is decoded from registers without an output register, so it can glitch for a gate delay when the code changes. An output register would add one period of latency.
- `bias_en` is a latch on `por` and `rst_n`, which the flow must accept as an asynchronous path.
- The release after 64 conversions goes straight back to LOCKED. Re-acquisition through ACQUIRE comes with the sequencer.
- The history covers three missed conversions. A later flag restores the oldest word.
