# Loop logic

The loop logic runs on `clk_dig` from the divider and closes the loop between the TDC and the DCO. It decodes each TDC word into a phase error, filters it with a proportional-integral filter and drives the DCO codes, the divider setting, the bias enable and the output gate enable. A sequencer takes the loop from reset through a bias wait, a binary band search, an open-loop gain calibration and an acquisition into lock, and it keeps the code through a loss of reference. A register bus on `pclk` holds the settings and reads back the status and the calibration. A preset start loads band and filter word from the registers and goes straight to LOCKED, which the transistor loop run uses.

There are three clock domains. `clk_dig` carries everything but two small parts: `ref_clk` clocks only an 8-bit Gray counter of reference edges, and `pclk` clocks the register bus and the clock watchdog.

| module | function |
|---|---|
| `tdc_decode` | T of each counter, D = (T - T_previous) mod 512 from a counter clear of its edge at both stops or a skipped word, phase error against the set point of 15 LSB, one turn less one LSB, so that at lock the ring steps through every stop position |
| `loop_filter` | y[n] = y[n-1] + (alpha + rho) e[n] - alpha e[n-1] on a 16-bit word; preset load, a retune load that keeps the error history, and a primed start without a proportional step |
| `sequencer` | state register and registered `lock`, bias wait, acquisition with cycle additions, dead-zone crossings, time-outs, band steps in LOCKED and ACQUIRE, divider setting, gate enable, `pclk` watchdog |
| `band_search` | binary search of the eight band bits at fine 32 against the reference count, with a window that formed no pair tried again |
| `gain_cal` | open-loop drift at fine 48, fine 16 and the bands on both sides; loop-gain product, normalisation factor, band-to-fine ratio, and the band and fine code that ACQUIRE starts from |
| `lock_monitor` | lock after 64 errors inside the lock window, loss of lock after 4 errors beyond the unlock limit or a saturated word |
| `ref_monitor` | Gray reference counter and its synchroniser, loss-of-reference flag, NO_REF detection, returns counted on reference edges, dead-zone detection |
| `code_hold` | four-deep history of band and filter word, restores and freezes the code on loss of reference, keeps the code from before a loss of lock |
| `regs` | register bus, range checks on one synchronised `running` bit, status synchronisers |
| `adpll_logic` | top: reset synchronisers, code loads, band register, gain scaling, thermometer, bias latch and gate clear |
| `adpll_cosim` | wrapper for ngspice `d_cosim` under Icarus |

## Normal operation

On every rising edge of `clk_dig` the TDC word is sampled. It is used only when `valid` and `ready` are both high. The position comes from the Johnson code on `phase[7:0]` by counting ones (16 minus the count when `phase[7]` is set), which keeps the decode monotonic if one phase bit is caught mid-transition. The complement bits `phase[15:8]` are not used.

The TDC has two counters. The stage 7 counter (`count`) advances when the position goes from 15 to 0 and gives T7 = 16 count + position. The stage 3 counter (`stage3_count`) advances when it goes from 11 to 12 and gives T3 = 16 stage3_count + (position + 4) mod 16. The two power up any number of turns apart, and a counter can slip a turn when the ring stops on its own stage's edge. Each difference D of successive T is therefore taken from one counter whose stage was clear of its edge at both stops:

- from stage 7 when neither the previous usable word nor this one lies at position 15 or 0;
- otherwise from stage 3 when neither lies at 11 or 12;
- otherwise the word is skipped. It gives no error, and both totals reload from it.

Both stops come from the same counter, so its offset cancels, and a slip made at a stop where that counter was not read stays in it as a constant offset that the next difference cancels too. A skip needs the ring to move from one edge zone to the other between two stops, three to five positions either way. Near lock (D near 15) that takes an error of +2 to +4 LSB from a stop at 15 or 0, or -4 to -6 LSB from one at 11 or 12, so skips there are rare. The rule is the one `measure.tdc_step` applies in the TDC bench and the loop run, and the RTL gives the same step or skip for every pair of 4000 seeded random words. A ring that ran only a step or two can read one step back, which wraps D to just under 512, so a D of 480 or more is taken as D - 512. The error is e = 16 - D with the feedback first (`early` high, the normal case at lock) and e = 16 + D with the reference first, so a positive error means the feedback lags and raises the code. The first usable word after reset, and after any word with `valid` or `ready` low, only reloads T_previous and gives no error, because the ring ran on while the word was not read. The word after a skipped word gives its error as usual, since the skipped word was read.

## Skipped words

A skipped word has `valid` and `ready` high, so it came from a live reference edge outside the dead zone. The decode raises `word_skipped` for one cycle in place of `error_valid`, and each consumer treats the word as follows.

| consumer | treatment of a skipped word |
|---|---|
| `loop_filter` | no step, and the previous error is kept, as for any word without an error |
| `lock_monitor` | neither counts nor breaks a run, as an unusable word |
| `band_search` | the pair is formed across it, so the drift still sums the lag change between the window's first and last usable words |
| `gain_cal` | the pair is bridged across one skipped word and counts as two cycles of drift; a second skip in a row, a slip or the quiet after one ends the pair |
| `sequencer` | a live word: it ends a short crossing and breaks a run of unusable words; the walk reads its next error one word later, and a skip next to a lone add leaves the add a lone one |
| `ref_monitor` | a live word: it breaks the run of four unusable words and is no miss; `word_clear` keeps the last usable word's value |
| `code_hold` | not invalid (`valid` high), so the history runs on |

A skip costs at most one error sample. Bridging matters in calibration, where a drift that keeps the step near 4 or 12 LSB mod 16 can skip one word in four, and dropping the pairs on both sides would lose half the window. With every second word skipped, `gain_cal_tb` measures 0.0535 against the model's 0.0534, where a bridged pair counted as one cycle reads 0.1070.

Stage 7 reaches the phase register through the TDC's sense latch, so a ring stopped just after the wrap from 15 to 0 can read `10000001` with the counter not yet advanced. Counting ones reads this word as position 14, which is 3 LSB short of the ring. The word is used, and the next word reads the 3 LSB long, so the sum over the two is exact and the error is shaped like any other quantisation error.

The filter moves only on a valid error, in LOCKED and in ACQUIRE once the phase is aligned. The first error of each acquisition, and the first after a dead-zone crossing with the filter running, is also taken as the previous error, so it moves the word by rho e and not by (alpha + rho) e. Its word has 6 integer and 10 fractional fine bits and saturates at 0 and at 63 + 1023/1024. The gains `alpha` and `rho` are unsigned with 4 integer and 16 fractional bits (fine LSB per TDC LSB). Both are multiplied by the normalisation factor from the gain calibration (4 integer and 12 fractional bits, 1.0 after reset) before they reach the filter, and saturate at 15.99. The increment is computed exactly in units of 2^-16 and rounded to the nearest word LSB (half rounds up). The fine thermometer turns on units 0 to k-1 for the integer code k of the applied word.

A word sampled at edge n gives its error after edge n and moves the filter word and the fine thermometer at edge n+1. With `clk_dig` half a reference period after `fb`, the code therefore changes 1.5 periods after the feedback edge that was measured.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| `clk_dig` | 1 | in | logic clock from the divider, rising edge |
| `rst_n` | 1 | in | reset, asynchronous assertion; also resets the register bus |
| `por` | 1 | in | power-on, active high |
| `count` | 5 | in | TDC stage 7 counter |
| `stage3_count` | 5 | in | TDC stage 3 counter |
| `phase` | 16 | in | TDC phase register, `phase[7:0]` Johnson code |
| `early` | 1 | in | feedback edge came first |
| `valid`, `ready` | 1 each | in | TDC word complete and settled |
| `ref_clk` | 1 | in | reference clock, for the Gray counter only (`ref` is a SystemVerilog keyword) |
| `pclk` | 1 | in | register bus clock |
| `psel`, `penable`, `pwrite` | 1 each | in | bus control, APB style |
| `paddr` | 8 | in | byte address, word aligned |
| `pwdata` | 32 | in | write data |
| `prdata` | 32 | out | read data |
| `pready` | 1 | out | always 1 |
| `pslverr` | 1 | out | refused write, in the access phase |
| `band` | 8 | out | DCO band |
| `fine` | 64 | out | DCO fine thermometer |
| `p_sel`, `s` | 2, 1 | out | divider setting, N = 2(6 + p_sel) + s |
| `bias_en` | 1 | out | bias block enable |
| `gate_en` | 1 | out | output gate enable |
| `gate_clr` | 1 | out | output gate power-on clear, set by `por`, released two `clk_dig` edges after `bias_en` |
| `lock` | 1 | out | high in LOCKED only |
| `lor` | 1 | out | loss-of-reference flag |
| `hold` | 1 | out | code held |
| `phase_error` | 11 | out | filter input, TDC LSB, two's complement |
| `fine_code` | 6 | out | integer part of the filter word |
| `cal_fail` | 1 | out | state CAL_FAIL, or the `pclk` watchdog |
| `state` | 4 | out | state register |

| parameter | default | meaning |
|---|---|---|
| `RESET_BAND` | 128 | band loaded by power-on and by reset |
| `RESET_FINE` | 16'h8000 (32.0) | filter word loaded by power-on and by reset |
| `RESET_PRESET_EN` | 0 | reset value of CONTROL bit 1 |
| `RESET_PRESET_BAND` | 128 | reset value of PRESET_BAND |
| `RESET_PRESET_FINE` | 16'h8000 | reset value of PRESET_FINE |
| `RESET_ALPHA` | 72898 (1.1123) | reset value of ALPHA |
| `RESET_RHO` | 829 (0.01265) | reset value of RHO |
| `RESET_N` | 16 | reset value of DIVIDE, and the divider setting from power-on to the first `clk_dig` edge |
| `RESET_GAIN_NOMINAL` | 3474 (0.0530) | reset value of GAIN_NOMINAL |
| `RESET_LOCK_LIMITS` | 16'h0802 | reset value of LOCK_LIMITS |

The nominal product of 0.0530 TDC LSB per reference cycle per fine LSB is that of the built blocks at tt: a fine LSB of 0.607 MHz at 4 GHz and a TDC LSB of 11.45 ps, (0.607 / 4000) x 4000 ps / 11.45 ps. The reset gains are the designed loop at that product, from `model.loop.filter_gains`: an open-loop unity gain at 2.4 MHz with the zero at 0.45 MHz. The normalisation factor scales both, so the loop keeps this shape at every corner. The loop's user can write other values.

## Register map

Accesses take two `pclk` cycles (setup, then access with `penable`). A write is taken at the end of the access phase.

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | [0] run (0 holds the loop in RESET with the gate closed), [1] preset enable, [31] write 1 to clear the error flag, reads 0 | run 1, `RESET_PRESET_EN` |
| 0x04 | STATUS | ro | [3:0] state, [4] lock, [5] lor, [6] hold, [7] cal_fail (CAL_FAIL or watchdog), [8] watchdog, [9] error (sticky), [10] relock_fail (two time-outs in a row sent a re-acquisition back to the band search; cleared by reset or run low) | |
| 0x08 | DIVIDE | rw | [4:0] N, 12 to 16 | `RESET_N` |
| 0x0C | PRESET_BAND | rw | [7:0] | `RESET_PRESET_BAND` |
| 0x10 | PRESET_FINE | rw | [15:0] filter word, 6 integer and 10 fractional bits | `RESET_PRESET_FINE` |
| 0x14 | ALPHA | rw | [19:0] 4 integer, 16 fractional bits | `RESET_ALPHA` |
| 0x18 | RHO | rw | [19:0] 4 integer, 16 fractional bits | `RESET_RHO` |
| 0x1C | GAIN_NOMINAL | rw | [15:0] nominal product, 16 fractional bits | `RESET_GAIN_NOMINAL` |
| 0x20 | LOCK_LIMITS | rw | [7:0] lock window, [15:8] unlock limit, TDC LSB | 2, 8 |
| 0x24 | CODE | ro | [7:0] applied band, [31:16] applied filter word | |
| 0x28 | GAIN | ro | [15:0] measured product, 16 fractional bits; [31:16] normalisation factor, 4 integer and 12 fractional bits | 0, 1.0 |
| 0x2C | BAND_RATIO | ro | [15:0] fine LSB per band step, 6 integer and 10 fractional bits (the filter word's format) | 0 |

A refused write changes nothing, raises `pslverr` and sets STATUS bit 9 until a write of CONTROL with bit 31 set. Writes are refused for:

- N outside 12 to 16, or any bit set above bit 4 of DIVIDE;
- a value with bits set above its field (PRESET_BAND above 255, PRESET_FINE above 16 bits, ALPHA and RHO above 20 bits, GAIN_NOMINAL and LOCK_LIMITS above 16 bits, CONTROL bits 30 to 2);
- GAIN_NOMINAL of zero;
- STATUS, CODE, GAIN, BAND_RATIO, an unknown or an unaligned address;
- PRESET_BAND, PRESET_FINE, ALPHA, RHO, GAIN_NOMINAL or LOCK_LIMITS while the loop runs, which is any state but RESET and CAL_FAIL. The checks read one `running` bit, a `clk_dig` flop of the state passed through two `pclk` flops, so a state change is never seen half-way.

A valid write of N is always taken. In any state but RESET it restarts the loop: the state goes to RESET, the gate enable drops one edge later, the new divider setting is loaded, and the band search starts two edges after that. A restart goes through the band search even with the preset enable set. CONTROL writes within its fields are taken in every state.

The settings cross into `clk_dig` as quasi-static values. Run and preset enable pass through two-flop synchronisers, and each write of N flips a toggle that is synchronised and edge-detected. The settings that the running loop reads cannot change while it runs, so they need no more. The status values cross back to `pclk` through two flops a bit. CODE moves every cycle in the loop, so a read while it moves can mix the bits of two cycles.

## States

| state | code | gate | entered from | left for |
|---|---|---|---|---|
| RESET | 0 | closed | reset, run low, a write of N | LOCKED (preset), BAND_SEARCH (after a write of N), BIAS_WAIT |
| BIAS_WAIT | 1 | closed | RESET | BAND_SEARCH after 512 cycles |
| BAND_SEARCH | 2 | closed | BIAS_WAIT, RESET, NO_REF, ACQUIRE (second time-out in a row) | GAIN_CAL, CAL_FAIL, NO_REF |
| GAIN_CAL | 3 | closed | BAND_SEARCH | ACQUIRE, CAL_FAIL, NO_REF |
| ACQUIRE | 4 | as before | GAIN_CAL, LOCKED (loss of lock), HOLD (reference back or time-out over) | LOCKED; entered from HOLD or LOCKED: HOLD on `lor` or a first time-out, BAND_SEARCH on a second; entered from GAIN_CAL: NO_REF, CAL_FAIL after 4096 cycles |
| LOCKED | 5 | opens one edge later | ACQUIRE, RESET (preset) | HOLD, ACQUIRE |
| HOLD | 6 | open | LOCKED, ACQUIRE entered from HOLD or LOCKED | ACQUIRE after 64 reference edges |
| NO_REF | 7 | closed | BAND_SEARCH, GAIN_CAL, ACQUIRE entered from GAIN_CAL or LOCKED | BAND_SEARCH after 64 reference edges |
| CAL_FAIL | 8 | closed | BAND_SEARCH, GAIN_CAL, ACQUIRE | RESET by reset, run low or a write of N |

RESET is left only after one edge in it and with the code reset released, so the code never moves at the edge that closes the gate. The gate enable is a register that opens on LOCKED and stays open through HOLD and ACQUIRE, and closes in every other state. `lock` is high in LOCKED alone. It and `cal_fail` are flops loaded from the next state, so a state change such as GAIN_CAL to ACQUIRE (0011 to 0100) cannot glitch them.

## Calibrated start

Reset holds the gate closed and the DCO at band 128 and fine 32. Counting from the release of `rst_n`, the sequencer goes to BIAS_WAIT at the fourth edge, where a preset start would go to LOCKED, and waits 512 cycles for the bias filter to settle.

**Band search.** Each of the eight band bits, from the top, is tried at fine 32. The band settles for 4 cycles, and then a window of 64 `clk_dig` cycles (feedback periods) counts the reference edges through the Gray counter. More than 64 edges means the DCO is slow and the bit is kept, fewer means it is fast and the bit is cleared. A count of exactly 64 only says that the phase slipped by less than a reference period, so the sign of the phase drift over the window decides: the lag (phase error - 16) of each usable word is differenced with the last usable word's, steps beyond 64 LSB are left out as a change of the reference edge the feedback pairs with, and a drift of zero or more (feedback lag growing, DCO slow) keeps the bit. Without wraps this sum is the lag change between the window's first and last usable words. No TDC LSB value enters the decision. The search takes 8 x 68 cycles and ends in the highest band at or below the target at fine 32. If every decision went the same way the target lies beyond band 0 or 255, and the state goes to CAL_FAIL.

A window with a count of exactly 64 in which no pair formed saw its reference edge stay in the TDC's dead zone, and it decides nothing. The search asks the sequencer for a crossing (below), waits for it, settles again and repeats the bit. A fourth such window for the same bit ends in CAL_FAIL. The divider is never slipped inside a window: a crossing holds the settling, and one that begins on a window's first edge restarts the window. A search entered after two time-outs starts only once `gate_en` has fallen, so its first code change comes a period after the gate enable dropped.

**Gain calibration.** With the loop open, four windows of 64 cycles follow 4 settling cycles each: fine 48 and fine 16 in the found band, and fine 32 in the band above and in the band below (only the one that exists at band 0 or 255). Each window gives the mean lag drift per cycle over its usable pairs, with the same 64 LSB rejection. A window with fewer than 16 pairs met the dead zone, which a crossing has left by its end, so the same point runs again; a fourth short window in a row ends in CAL_FAIL. A crossing may occur in a window. Each added cycle moves the lag by one DCO period, 12 to 38 LSB, which the 64 LSB rejection would let through, so no pair is formed from an added cycle until three edges after it, by which time the word shows it. The product is P = (drift at 16 - drift at 48) / 32 in TDC LSB per cycle per fine LSB. A product that is not positive, or lies outside 0.25 to 4 times GAIN_NOMINAL, ends in CAL_FAIL; a fine bank of reversed polarity gives a negative product. Otherwise the factor is GAIN_NOMINAL / P, and the band-to-fine ratio is the drift change of one band step over P, with the drift at fine 32 taken as the mean of the two fine windows and the band step as half the drift difference of the bands below and above.

The search leaves the target anywhere up to one band step above fine 32 of the found band, and one band more where a tie at the last bit went the wrong way. The fine range of the built DCO is as little as 1.60 band steps (ff). The calibration therefore keeps whichever of the three bands it measured at fine 32 has the smallest drift magnitude there, which needs no LSB value, and starts ACQUIRE from the fine code where the drift reaches zero on the measured product, 32 + drift / P, clamped to 1 to 63. The target then lies within half a band step of fine 32, so a fine range of 1.5 band steps holds it with a quarter of a band step to spare on either side. A restoring divider of 40 cycles makes each of the six divisions, and the calibration ends after about 561 cycles.

**Acquisition.** Before the filter runs, the phase is brought within one DCO period of the set point. While the error lies outside -16 to 32 LSB, DCO cycles are added to single feedback periods (the increment of `{p_sel, s}` for one `clk_dig` period). An added cycle shows in the word at the fourth edge after the add was decided, so the walk reads the error again only then. The first add is made alone. The word that first shows it, less the word before, is the step of one add: one DCO period less one period of drift, in TDC LSB. The two words before the add give the drift. Neither the TDC LSB nor the DCO period is otherwise known to the logic, so the walk takes both from these words. From the word that shows the first add it works out how many more adds bring the error to 8 LSB, the middle of the window, and makes them on consecutive feedback periods. An error below the window needs (8 - e) / step adds, rounded to the nearest. An error above it must go round a whole reference period, which is N DCO periods and one period of drift, or N steps and N + 1 periods of drift. The error is then read again, and a residue still outside the window starts the same sequence once more. Adding on consecutive periods matters for a DCO that drifted in HOLD: at N = 16 and 1% fast (40 ps of drift a period, a 250 ps add) each add nets about 210 ps, where the earlier walk that waited four edges between adds netted 90 ps and needed about 39 adds for a whole turn. A word that is unusable next to the first add, or a step outside 4 to 63 LSB, leaves the add a lone one, so the walk falls back to one add every four edges. At most 2N - 1 cycles are added in all. A crossing under way when ACQUIRE begins finishes first, and its cycles count as the walk's. A walk add is dropped when the conversion sampled as it reaches the divider has `valid` low, because the reference may have gone, and each added cycle lengthens a `clk_dig` period by 1/N of a reference period and so delays the loss flag. The window is 48 LSB wide, more than one DCO period at every corner (37 LSB at 3 GHz with the 8.85 ps LSB at ff), so a lone add cannot step over it, and the rounding of a run leaves at most half a step either side of 8 LSB. The filter then runs from the calibrated code with the normalised gains. The phase left by the walk can be up to one DCO period, which the designed proportional gain would turn into a step of about 30 fine units and drive the code to an end. The first error therefore only primes the filter's error history, and the integral path pulls the phase in, with the proportional path damping it. In the model a residue of 23 LSB moves the word by at most 5 fine units this way, against 30 with a proportional step, and the phase is within 2 LSB after about 190 cycles instead of 110. Once the filter runs, band steps are made as in LOCKED. After 64 errors inside the lock window the state goes to LOCKED and the gate opens one edge later. An ACQUIRE entered from GAIN_CAL that does not lock within 4096 cycles ends in CAL_FAIL.

On the DCO, divider and TDC model of `logic_start_tb` (a linear band map, fine LSB 0.607 MHz, TDC LSB 11.45 ps, N = 16) the loop spent 512 cycles in BIAS_WAIT, 545 in BAND_SEARCH and about 561 in GAIN_CAL, and reached LOCKED in band 140 at the 1899th `clk_dig` edge of the run, about 7.6 us. These figures come from the model, not from the schematic.

## Operation in LOCKED

`lock_monitor` sends LOCKED back to ACQUIRE after 4 consecutive cycles with an error beyond LOCK_LIMITS[15:8] or with the filter word at either end. Unusable words neither count nor break a run.

A single error beyond the unlock limit is set aside: neither the word nor the previous error moves. Loading it as the previous error would make the next ordinary error step the word by alpha times the outlier, which for a word 16 LSB high (a counter slip or a reference glitch) is about -18 fine units and drops lock. A second such error in a row is taken as a real shift and only loads the previous error, so it moves the word by rho e. The first error after a crossing is never set aside, because the crossing's cycles really moved the phase. The lock monitor still counts every error beyond the limit. The preset start keeps the plain filter with no error set aside until the next band search, because the transistor loop run compares its words with the model's plain PI loop. That run also sets the unlock limit to 255 LSB through the co-simulation wrapper, and `logic_preset_tb` checks that a lone word beyond the limit of 8 LSB reaches the filter in a preset start.

A fine code within 8 units of an end steps the band by one toward that end and moves the filter word back by the band-to-fine ratio in the same cycle, clamped to 16.0 to 47.999. The filter takes the new word through its retune load, which keeps its error history, so the step carries no proportional kick. A step the other way waits 64 cycles, so a ratio that is off by 20% cannot toggle the band. No band step is made before a calibration has measured the ratio, so the preset start runs on a fixed band. The same steps are made in ACQUIRE once the filter runs, so a DCO that drifted in HOLD is followed across a band edge, but an ACQUIRE entered from HOLD or LOCKED moves at most two bands either way from the band it started from.

## Preset start

With CONTROL bit 1 set at the release of reset, counting edges from the release of `rst_n`:

| edge | event |
|---|---|
| 1 | first reset synchroniser flop set |
| 2 | logic out of reset, code reset still asserted |
| 3 | last reset code load, code reset released |
| 4 | band = PRESET_BAND, filter word = PRESET_FINE, state LOCKED, `lock` high; first usable TDC word reloaded at edge 3 gives its first error here |
| 5 | `gate_en` high, first filter step |

The preset start uses ALPHA and RHO as written (factor 1.0) and makes no band steps. The lock monitor works as in the calibrated start, so 4 errors beyond the unlock limit send the loop to ACQUIRE.

## Reset and power-on

Reset clears `gate_en` at once. The band, the filter word and the held code never take an asynchronous reset. The reset reaches them through two more `clk_dig` flops, so they move to band 128 and fine 32.0 at the third edge after `rst_n` falls, at least two periods after the gate enable dropped. This holds in HOLD as well: the hold flag is cleared only by that load, never by the reset edge. The rest of the `clk_dig` logic is reset asynchronously and released through a two-flop synchroniser, and the bus through two `pclk` flops.

`por` is the only input that loads the codes asynchronously, because it also clears `bias_en` and so raises `gate_clr`, which holds the gate shut. It loads the band, the filter word and the divider setting from the parameters. `bias_en` is a latch that is cleared by `por` and set while reset is asserted with `por` low. A reset alone therefore never stops the bias, and the DCO keeps running to clock the synchronisers. No `clk_dig` edge is needed to set it, which avoids a start-up deadlock if the DCO does not run without bias. `gate_clr` stays high after `bias_en` rises until two `clk_dig` edges have passed, so the gate's flops and latch come up cleared and have been clocked before the enable can reach them.

## Loss of reference

With the gate open (LOCKED, HOLD, and an ACQUIRE entered from either), `lor` rises on the edge that samples the second consecutive conversion with `valid` low, which is 1.5 reference periods after the missing reference edge. `code_hold` then switches the applied code, band and word, to the one that was applied when the first invalid conversion was sampled, and stops its history. The filter has not moved since that conversion, because invalid words give no error. The state goes to HOLD one edge later, `lock` falls, and the gate stays enabled at the held code. If the flag comes more than three conversions after the first miss, the oldest kept code is restored.

A live reference edge less than about 0.27 ns before `clk_dig`, or up to 0.1 ns after it, also leaves `valid` low, and a walk or a drift can put the sample point there. Two misses therefore count at once only when the last usable word lay within 32 LSB of the set point, over 1 ns clear of that window at the largest LSB, and no cycle was added in the last three edges. Otherwise the loss also needs the Gray count stopped, and `lor` then rises on the count's second still edge with no further register. The second flop of the count's synchroniser takes the falling edge of `clk_dig`, so that edge comes at most three `clk_dig` periods after the missing edge, within 4 reference periods with the DCO up to 33% slow. With both flops on the rising edge it came four `clk_dig` periods after, 4.05 reference periods with the DCO 1.3% slow in a re-acquisition. Half a period (2 ns) is ample for the first flop to resolve.

An added cycle lengthens one `clk_dig` period by a DCO cycle. The divider reads `p_sel` and `s` only after the rise that changes them, so the lengthened period is the one that this rise starts, at every N (divider note, Design). Such a period is a reference period and a DCO cycle long, so with the reference live it always holds an edge, and one still count over it is taken as the stop. The monitor marks the periods from `add_cycle` on a valid word and flags on the first still count over a marked period, a period sooner than the second still count would. An add asked for on a `valid`-low word is not marked, because the divider takes it for a crossing and drops it for the walk, and `add_cycle` does not tell the two apart.

HOLD counts reference edges on the Gray count, as NO_REF does, so a returning reference whose edges sit in the dead zone is seen as well. After 64 edges `lor` clears, the filter and the band register are loaded with the held code, and the state goes to ACQUIRE, which aligns the phase and locks as in the start. A second loss in that ACQUIRE returns to HOLD with the code held at the first loss, not one the re-acquisition applied.

A loss of lock sends LOCKED to ACQUIRE with the gate open and keeps the code from before the first of its four bad words as the held code of that path. A reference lost in that ACQUIRE raises `lor` and enters HOLD with the code from the history, as from LOCKED. A recovering ACQUIRE that does not lock within 4096 cycles goes back to HOLD with the held code and the gate open, because a held clock is better than none, and returns after 64 more reference edges. A second time-out in a row with the reference present goes to BAND_SEARCH with the gate closed and sets STATUS bit 10.

During BAND_SEARCH, GAIN_CAL and an ACQUIRE entered from GAIN_CAL, the reference counts as lost when the synchronised Gray count has not moved for 2 `clk_dig` cycles, at most about 4 cycles after the last edge. The state goes to NO_REF with the gate closed, and the band search starts again once 64 reference edges have been counted without another stop.

## Dead-zone crossing

A reference edge that comes after `fb` but less than about 0.7 ns before `clk_dig` gives `valid` without `ready`, and one inside the clear gives neither. At a small frequency error such a phase can last for hundreds of cycles. Outside the band-search windows, four consecutive unusable words while the Gray count moves start a crossing, which adds one DCO cycle to every feedback period until it ends. An added cycle only delays the feedback, so it moves the sample point one DCO period earlier against the reference.

- With the loop open (HOLD, GAIN_CAL, BAND_SEARCH) and the last usable error negative, the phase drifted into the zone from the feedback-first side, and a few cycles back would leave it where the drift returns it into the zone. The crossing then adds N - 5 cycles, round the period to the far side of the zone (N - 1 less four, which leaves the sample point five DCO periods past the zone's near edge and so clears a zone of up to about 1.2 ns at 4 GHz), from where the drift carries it away.
- Otherwise, and always with the loop closing (ACQUIRE, LOCKED), cycles are added until a usable word comes, at most N - 1. That moves the phase toward the set point.

A crossing ends on the edge that finds the Gray count stopped (still for two `clk_dig` cycles), and none starts while it stays stopped. With no reference there is no zone to cross, and each further add would only shift the phase that the feedback carries through HOLD. The loss flag rises on that same edge at the latest, so the rule does not move it. In the logic bench's `stop_in_crossing` cases the reference stops just after a crossing in LOCKED has begun: 3 cycles are added after the missing edge, against 15 (N = 16) and 11 (N = 12) without the rule, and the flag comes at 2.15 and 2.17 periods either way.

In LOCKED, and in ACQUIRE with the filter running, the filter is held from a crossing's first added cycle until three edges after its last, so the jump that the cycles make in the word never reaches the code. The first usable error after that only primes the previous error, since the cycles shift the phase by about 16 LSB each and alpha times that shift would take the fine code to an end of its range.

## Clock watchdog

A DCO that never starts leaves the `clk_dig` logic with no clock. On `pclk`, a request toggle is echoed back through two `clk_dig` flops and two `pclk` flops. When no round trip completes for 64 `pclk` cycles the watchdog is raised: it drops `gate_en` directly (`gate_en` is the registered enable AND NOT the watchdog, which the gate takes asynchronously), raises `cal_fail` and sets STATUS bits 7 and 8. It clears when `clk_dig` runs again. A round trip cannot alias with the ratio of the two clocks, which a sampled `clk_dig` toggle could.

## Co-simulation wrapper

`adpll_cosim` wraps `adpll_logic` for ngspice `d_cosim` with Icarus. `ref_clk`, `pclk` and every bus input are tied low in the wrapper. `d_cosim` advances the logic only on input events, so no clock can run inside it, and the settings come from the macros as reset parameters with no bus traffic. With `pclk` stopped the bus and the watchdog stay in reset, and with `ref_clk` stopped no dead-zone crossing is made and no return is counted. In LOCKED, `lor` still comes from two conversions with `valid` low, because the stopped counter allows every miss. The Icarus bridge of `d_cosim` keeps a single 32-bit word for each port, so the outputs are split into `dout3` to `dout0` of at most 32 bits. The bridge lists the ports in declaration order and each port from its top bit, so the nodes run from `dout[97]` down to `dout[0]`, as they would for one vector. In preset mode the power-on and reset code equals the preset, so the DCO sees the preset from time 0 and is not moved by the reset sequence.

| macro | default | meaning |
|---|---|---|
| `PRESET_EN` | 1'b1 | preset start |
| `PRESET_BAND` | 8'd128 | preset band |
| `PRESET_FINE` | 16'h8000 | preset filter word (32.0) |
| `ALPHA` | 20'd39322 | 0.6 fine LSB per TDC LSB |
| `RHO` | 20'd446 | 0.0068 fine LSB per TDC LSB |
| `P_SEL`, `S` | 2'd1, 1'b0 | N = 14 |
| `LOCK_LIMITS` | 16'hff02 | lock window 2 LSB, unlock limit 255 LSB: the transistor run starts up to 12 LSB off lock at ff, and measures the loop's response from there rather than the loss of lock, which the logic bench covers |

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
| 31:27 | `stage3_count[4:0]` |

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

Alogic [ d_s3cnt4 d_s3cnt3 d_s3cnt2 d_s3cnt1 d_s3cnt0 d_ready d_valid d_early d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7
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

The preset path is unchanged from the first release of the logic, on which the transistor loop run was built. The bench `preset_trace` drives `adpll_cosim` with `PRESET_BAND` 150 and `PRESET_FINE` 16'h7b5c from power-on through 420 `clk_dig` edges of pseudo-random TDC words (fixed seed): fb-first words of 10 to 22 LSB, isolated ref-first, not-ready and missing words, then a loss of reference from edge 330 to the end. `dout` is read after every rising and falling edge, 843 times, with 328 edges in LOCKED and 90 in HOLD. The script tests/make_preset_trace.py ran the first release (commit d3b62c5, read from git) on this bench and wrote every word to tests/cases/preset_trace.hex, one line an edge. The test compares the present RTL with that file, so it needs no git history, and no word differed. The stimulus keeps the error within the unlock limit and ends in HOLD, because a loss of lock and the return from HOLD now go through ACQUIRE by design, where the first release stayed in LOCKED.

## Results

Run: `python3 -m pytest -q tests/test_rtl.py` with Icarus 13, Verilator 5.046, Yosys and ngspice 45, on the two-counter decode. All 40 tests passed, in 6.7 s of wall time for the whole file.

| test | checks | result |
|---|---|---|
| `tdc_decode_tb` | reload after reset, both edge orders, all 16 positions, wrap of T modulo 512, word before `ready`, skipped word and its reload, largest errors (D = 479), a word read one step back (D = 511), the mid-edge word `10000001` in both edge orders and the word after it; counters 19 turns apart, stops on either counter's edge read from the other, skips from 0 to 12 and from 15 to 11 with no error and `word_invalid` low, the word after a skip, a slipped stage 7 count at position 0 and a slipped stage 3 count at 12, each cancelled from the next difference | PASS |
| decode against `measure.tdc_step` | 4000 seeded random words (count pairs at random, Johnson codes and 20% arbitrary phase bytes), every word's step or skip equal to `measure.tdc_step` of it and the word before (120 skips); the comparison fails with the two counters swapped and on a missing word file | PASS |
| `loop_filter_tb` | 40-cycle step response against the integer difference equation and within rounding of the ideal PI, step back, negative errors, unused words, retune without a proportional kick, primed start (a step of 20 LSB moves the word by rho e only), hold, saturation at both ends, power-on word | PASS |
| `band_search_tb` | search against a DCO and reference model at N = 16, 12 and 14 and with a steeper DCO, each ending in the highest band at or below the target; CAL_FAIL with every band too slow and too fast; 544 cycles a search; a window whose words are all unusable repeats its bit after a crossing request and ends in CAL_FAIL after three repeats; a dead zone at the last bit still ends in the right band; a crossing holds the settling and restarts a window; every second word skipped still ends in band 140 with no window repeated (pairing only consecutive words ends at band 136 with three repeats) | PASS |
| `gain_cal_tb` | product within 5% of the model's (0.0538 against 0.0534 nominal, 0.0297 against 0.0291 with a 21 ps LSB, 0.111 against 0.111 at N = 12 with a steeper DCO, an added cycle in the fine 48 window), factor within 5% of nominal over product, ratio within 6% of the model's, one side only at band 255, start in the band nearest the target (141 from a found 140, 255 at the top, and the band below after a search one band high) within 1 fine unit of the model's crossing, start clamped at fine 63 for a target far above, a window short of pairs run again, CAL_FAIL for a reversed fine bank and for products of 5 and 1/5 times nominal; 561 cycles with four windows; every second word skipped, and every third with an added cycle at fine 48, within 5% of the model | PASS |
| `lock_monitor_tb` | lock after exactly 64 errors of +2 and of -2, restart on -3, unusable word neither counts nor breaks, window and limit from the register, loss after exactly 4 errors of +9, -9 and saturation, none on 8, none outside the state | PASS |
| `ref_monitor_tb` | reference count of 64, 32 and 192 in 64 cycles at three clock ratios, no false stop at 2.2 ns, NO_REF within four cycles and only in calibration, no flag with the gate closed or on one miss, two misses after a word near the set point flag at once, misses after a large error or an added cycle wait for the counter and flag on its second still edge, a live reference with `valid` low raises nothing, the return from HOLD after 64 reference edges with every word unusable and restarted by a stop, dead-zone pulse after four unusable words of either kind and not after three, none when disabled, stopped or just after an added cycle | PASS |
| `ref_monitor_stretch_tb` | a divider stand-in that lengthens the period an increment starts; at N = 12 and 16 with the DCO 2% and 1.3% slow, on frequency and 1.3% fast, the reference stopped 0.07 to 3.95 ns into the first or third period of a run of four adds flags on exactly the second rise after that period, and stopped in the period after the run or with no adds, on the third, within 4 periods of the missing edge every time (1.05 to 3.05 periods); 3000 periods at each setting of random runs of walk and crossing adds and random unusable words with the reference live raise no flag, and every lengthened period holds an edge | PASS |
| `code_hold_tb` | restored code (band and word) is the one applied at the first invalid conversion, for flags one, two and three edges after it, freeze, kept after the loss flag clears, release, second loss before lock restores the first loss's code, loss after lock restores the history, a loss of lock keeps the code from before its first bad word and a time-out holds it, a load clears it | PASS |
| `regs_tb` | reset values, every writable field, every refusal listed above with no change and the sticky flag, refusals while running and not in CAL_FAIL, taken from the synchronised `running` bit alone, N taken while running with its toggle, STATUS bits in four states and bit 10, read-back field positions | PASS |
| `sequencer_tb` | 512-cycle bias wait, registered `lock` and `failed`, 31 lone cycles added at N = 16 with an error outside the window that does not move, window edges -16, 32 (no addition) and -17, 33 (addition), band steps down and up with the ratio, 64-cycle quiet time, clamps at 47.999 and 16.0, no step without a ratio or below band 0, band steps in ACQUIRE only once the filter runs and within two bands of the start in a recovering ACQUIRE, HOLD and re-acquisition with the gate open, second loss, a loss in an ACQUIRE entered from LOCKED to HOLD, first time-out of a recovering ACQUIRE to HOLD and a second to BAND_SEARCH with `relock_fail`, a time-out from calibration to CAL_FAIL after exactly 4096 cycles, crossings long (N - 5 cycles) in HOLD and GAIN_CAL with a negative last error and short otherwise, the filter held during a crossing and three edges after it, a crossing under way at the return finished before the walk, the walk counting a crossing's cycles among its 2N - 1, a long crossing that ends on the edge that sees the count stopped (2 adds, against 7 without the rule) and no crossing started on a zone pulse while it stays stopped, restart on a write of N to band search at N = 12, NO_REF and return, run low, calibration failures, preset start, watchdog after 64 `pclk` cycles and its release | PASS |
| `sequencer_walk_tb` | the walk against a phase model that drifts and shows each add at the fourth edge, with a dead zone beyond the TDC's reach: at N = 16 and tt, 1% fast from 38 LSB (18 adds, a run of 17, error -10 at the end), from 120 and -90 LSB, 1% slow from 40 LSB and no drift from -60 LSB; at ss with doubled wire loads (11.9 LSB a period) 1% fast from 40 LSB (17 adds); at N = 12, 1% fast from 45 and 1% slow from -40 LSB; each must end inside the window with no more adds than given and a run of consecutive adds at least as long as given. The walk of the release before fails 12 checks of it, and a turn with the drift's sign reversed fails 9 | PASS |
| `logic_recovery_tb` | preset start, loss of lock into ACQUIRE with the gate open, first time-out back to HOLD with the code from before the bad words, return on the reference count, second time-out to BAND_SEARCH with STATUS bit 10 set, the gate closed before the code moves | PASS |
| `logic_reset_tb` | no unknown output bit after reset with and without `por`, `gate_en` drops at once, code moves only at the third edge after reset, including a code held in HOLD, `bias_en` kept by reset | PASS |
| `logic_preset_tb` | preset start edge by edge, loop direction for both signs, loss of reference and restored word, return through ACQUIRE after 64 reference edges with the lock flag low and the gate open, lock 64 edges later, loss of lock after four errors of -12 | PASS |
| `logic_start_tb` | calibrated start on a DCO, divider and TDC model to LOCKED in the band nearer the target with errors within 1 LSB, measured product within 10% of the model's, loop gains scaled by the factor, loss and return of the reference with the code in force at the first missing edge held, return 1.5 ns late into the dead zone (two added cycles, then lock), drift of two band steps followed in LOCKED, write of N = 12, reference lost during the search (NO_REF and a new search), reversed fine bank (CAL_FAIL, gate closed) | PASS |
| `cosim_map_tb` | every field of `dout` under non-default macros, `din[31:27]` as the stage 3 counter nine turns from stage 7, and a skipped word from 0 to 11 | PASS |
| `preset_trace` | every `dout` bit in preset mode against the trace of the first release in tests/cases/preset_trace.hex, 843 words over 420 edges, and fails on a short, empty, missing or changed trace; the first release had one counter, so the stimulus moves a stop pair that the present decode skips on by one LSB, and the trace was recorded again from the first release with that stimulus | PASS |
| lint | `verilator --lint-only -Wall` for `adpll_logic` (with `-Wno-DECLFILENAME`) and for `adpll_cosim` | clean |
| Yosys | every file read with the default front end (`read_verilog -sv`) and with `read_slang`, `hierarchy -top adpll_logic`; both readers refuse the constructs they failed on before, a syntax error and a missing top | clean |
| `lock` | `lock` is driven by a flop, and a decoded `lock` fails that test | PASS |
| `cosim_smoke` | ngspice with `d_cosim`: `bias_en` 0.22 ns after `por` falls, `lock` at 14.02 ns (edge 4), `gate_en`, `fine40` and `fine_code[3]` at 18.02 ns (edge 5), `band7` at 0.7 V | PASS |

Each new bench was also run against deliberately changed copies of the RTL to show that it fails: a swapped drift sign, an expected count of 32 and a swapped count comparison in the band search; a swapped product sign, a product off by 2, a swapped band ratio sign and a factor off by 2 in the gain calibration; a swapped band step, a ratio applied twice, a shifted alignment window and a bias wait of 256 in the sequencer; a held code released by the reset edge; no dead-zone slip, and gains not scaled by the factor, in the calibrated start; a preset load one edge late in the preset comparison; drift pairs taken across a slip in the gain calibration (product 0.0418 against 0.0534); a filter start that ignores the priming. The stretch bench fails on the reference monitor of the release before (60 checks), with the mark taken one edge early (60), with adds marked on `valid`-low words (a flag with the reference live) and with a flag on any still count (the period after a run flags a rise early, and the live runs flag).

The logic is RTL only. Synthesis and the OpenROAD flow have not been run.

## Known weaknesses

- The stop rule of the reference counter needs two `clk_dig` periods to span more than one reference period, so `clk_dig` must stay below 500 MHz in calibration. On the band map of the DCO note, taken as 1/f linear in the band, the fastest trial of the search is band 192 at ff, about 5.1 GHz, which is 340 MHz at N = 15. A faster DCO would raise false NO_REF states.
- The long crossing adds a fixed N - 5 cycles. A dead zone wider than about five DCO periods less the drift of the four words that start the crossing (1.2 ns at 4 GHz) would leave the sample point inside its far edge, and a second crossing would follow. The plant's zone at ss with doubled wire loads is 1.30 ns, wider than that. The logic bench's returns there relock, but we have not counted how many crossings they made.
- The band search decides each bit once when the window formed pairs. A DCO whose band map is not monotonic, or noise that flips a tie at the last bit, can leave the search one band off, which the gain calibration's comparison of the bands on both sides puts right; two bands off it cannot.
- The fine thermometer is decoded from registers without an output register, so it can glitch for a gate delay when the code changes.
- `bias_en` is a latch on `por` and `rst_n`, which the flow must accept as an asynchronous path.
- The history covers three missed conversions. A later flag restores the oldest code.
- The rule on a lengthened period rests on the divider's timing. The plant of the logic bench takes the modulus at `fb` and places `clk_dig` at ceil(N/2) cycles of it, so at odd N it lengthens the period after the one the divider lengthens, and at N = 14 and 15 it puts `clk_dig` one cycle earlier than the divider note's table. The logic bench's recovery cases, where the walk and crossings add cycles with the gate open, are all at even N, where the two agree, so the rule has no bench case at odd N. `ref_monitor_stretch_tb` models the divider.
- A crossing keeps adding cycles on `valid`-low conversions after the reference has gone until the Gray count is seen stopped, and each add between the missing edge and the flag delays the flag by 1/N of a period. At most three such adds come before the flag, so it still comes within 3 (1 + 1/N) (1 + drift) periods. The reference monitor does not mark these adds, since `add_cycle` does not tell them from the walk adds that the divider drops. Ending the crossing on the stopped count (two still counts) cannot move the flag, since the flag rises on that edge at the latest. A rule on one still count would drop only the add that reaches the divider on the flag's edge, while the adds before it come as the count still moves, so it was not built.
- The first error of an acquisition moves the word by rho e only, so a residue near one DCO period takes about 190 cycles to come within 2 LSB, against 110 with a proportional step. The cold starts of the logic bench still lock within 8.1 us.
- The start fine code comes from a straight line through the drifts at fine 16 and 48, so a bank whose frequency is not linear in the code starts off its crossing by the curvature.
- CODE, GAIN and BAND_RATIO are synchronised bit by bit, so a read while they change can be one cycle's mix.
- A band step is decided on the filter word in force and loads the retune word in place of the filter's step of that cycle, so an error that arrives on the cycle of a band step is lost. Deciding on the word the filter is about to write would keep it. We kept the decision on the word in force: in the logic bench's drift cases with a jump every 8 periods, a skipped word fell within two periods of every band step (2 of 2 and 3 of 3), and every check passed, with the phase moved by a band step at most 0.88 LSB.
- The preset trace avoids skipped stop pairs, so the skip itself is checked against the first release nowhere; `tdc_decode_tb`, the random-word comparison and `cosim_map_tb` check it instead.
