# TDC

The TDC is the loop's phase detector. It is a gated ring oscillator of eight pseudo-differential stages that runs only while exactly one of the two input edges has arrived, and holds its state otherwise. Neither the ring nor its counter is ever reset, so the quantisation error of a word is the difference of two held residues and is shaped to first order. The ring gives sixteen phases and an LSB of one stage delay. Two five-bit counters, one on stage 7 and one on stage 3, and a register on the phases give two running phases, and the logic takes each difference of successive T modulo 512 from one counter whose stage was clear of its counting edge at both stops.

Every figure below comes from the schematic: xschem leaves `tdc_*` under the hand-written `spice/tdc.sp`, 610 devices against a budget of 450. The single-counter TDC had 470, and the 20 over budget there were the counter's clock latch and its gate. The second counter on stage 3 (its copy, clock latch, counter and five register latches) adds 140.

## Ports

| port | direction | function |
|---|---|---|
| `ref` | in | reference edge, through a buffer that matches the driver of `fb` |
| `fb` | in | feedback edge from the divider |
| `clear` | in | `clk_dig`; its rising edge clears the flags, `valid` and `ready` |
| `count0` to `count4` | out | held word of the counter on stage 7 |
| `stage3_count0` to `stage3_count4` | out | held word of the counter on stage 3 |
| `phase0` to `phase7` | out | held Johnson code of the ring position |
| `phase8` to `phase15` | out | complements of `phase0` to `phase7` |
| `early` | out | held, 1 when the feedback edge came first (the state at lock) |
| `valid` | out | both edges seen since the last `clear` |
| `ready` | out | the held word belongs to this conversion |
| `vdd`, `vss` | supply | 0.7 V |

The outputs are sized for about one logic input (1 fF).

## Design

`ref` passes through an inverter, four 150 nm inverters and another inverter, and `fb` through two inverters, so the ring sees the reference about 14 LSB late at tt. At lock the feedback edge therefore always comes first, the word sits near its set point of 15 LSB and the sign of the interval never flips, which keeps the shaping intact. Each delayed edge fires a 40 ps pulse that sets a NAND latch (the flag). A short pulse from the rising edge of `clear`, delayed by a 150 nm inverter, resets both flags.

Two AOI22 gates form the XOR and XNOR of the flags, and two 6-fin drivers distribute `run` and `run_b` to the ring. Every half of every stage has its own 3-fin header and footer, so a stopped stage holds each output on its own node. The two halves of a stage meet only at the gates of their cross-coupled pair. The nodes of the stage in mid-transition float while the ring is held, and that charge is the residue that carries over to the next conversion.

Stage 7 is read through a latch (`tdc_sense`, the copy) that follows the stage while the ring runs and closes about 35 ps after it stops, so it has caught up with the frozen stage and reads no earlier position than phase0. Its cross-coupled pair resolves a stopped edge, and the phase7 register bit comes from it. Stage 3 has a copy of its own (`turn3`) for the phase3 bit, and the other six phases are read straight from the ring nodes.

The counter is a ripple of five static toggle flops and advances on the fall of phase7, the wrap from position 15 to 0. Its clock is a second `tdc_sense` latch fed from the copy through two 1-fin inverters. This clock latch is transparent while the ring runs and after the copy has closed, and it is shut in between, from `run_bx` (two gates ahead of the ring's switches) until the copy's own clock falls. A stage 7 frozen in mid-edge can pull both copy outputs towards mid-rail before the copy closes, and the clock latch holds a rail value through that time and then follows the copy's regeneration, which moves one way only. The complement of the counter clock is made by an inverter from it, so the first flop never sees both clock phases near mid-rail at once. The counter therefore counts a wrap exactly once, at the value the copy settles to, and agrees with the phase7 bit.

A second counter of the same design counts on stage 3. It has its own copy, clock latch, five toggles and register latches, shares the copy's timing and the clock latch's gate with stage 7, and advances when the position goes from 11 to 12. Neither counter is reset and they power up unrelated, so neither count means anything alone. Each gives its own running phase:

- T7 = 16 count + position
- T3 = 16 stage3_count + (position + 4) mod 16

The two counters never count at the same stop, because their edges lie four LSB apart. A counter can still slip a turn when the ring stops within attoseconds of its own stage's decision (see the failure note on the copy of stage 7 catching up), and no sizing closes that window. The logic therefore takes each difference of T from a counter whose stage was at least one LSB clear of its counting edge at both stops, as the phase words show (positions 15 and 0 for stage 7, 11 and 12 for stage 3), and the difference cancels that counter's offset. A slip of the counter not read stays in its offset and never reaches a word. A word is skipped only when its two stops lie in different counters' zones, and at lock, where the stop moves back one position a conversion, none is.

`valid` is the AND of the flags. A chain of three slow cells (400 nm devices on the slow edge only) delays the rising `valid` by about 0.27 ns and fires a write pulse of about 70 ps into nineteen register latches (phase, both counts and `early`). `ready` follows through one more slow cell, started from the first stage of the pulse's delay line, about 0.39 ns after `valid`. `early` is taken by a latch that is open until the reference flag is set, so it holds the feedback flag as it stood when the reference edge came.

## Word

| position | phase[7:0] |
|---|---|
| 0 | 00000000 |
| 1 | 00000001 |
| 2 | 00000011 |
| 8 | 11111111 |
| 9 | 11111110 |
| 15 | 10000000 |

Position is the number of ones when phase7 is 0, and 16 minus the number of ones when phase7 is 1. Both running phases count up by one per LSB in both edge orders. `early` gives the sign of the interval.

The counter for a difference is chosen from the positions of its two stops:

| positions at the two stops | difference taken from |
|---|---|
| neither at 15 or 0 | stage 7, T7 - T7_previous |
| one at 15 or 0, neither at 11 or 12 | stage 3, T3 - T3_previous |
| one at 15 or 0 and one at 11 or 12 | none: the word is skipped and T reloaded |

The difference is taken modulo 512. With one LSB of margin on each side of an edge the two safe zones overlap, so a word is skipped only when the ring moved from one counter's edge to the other's. The bench and the logic share one decode (`measure.tdc_step`).

A ring that runs for only a step or two can read one step back, because the residue of a floating node moves during the hold. This gave one word of 511 with doubled wire loads (reference first by 250 ps at the pins). The logic should therefore read a difference of 480 or more as negative.

## Timing at clear

The logic samples the words, `valid` and `ready` on the rising edge of `clk_dig`, which is also `clear`. The order at the TDC pins (tt, with ss and ff in the results table) is:

1. `clear` rises. The held words never move at `clear`.
2. `valid` falls at least 114 ps later and `ready` at least 203 ps later, so both are steady for well over 30 ps after the edge.
3. The next pair of edges sets `valid` at most 257 ps after the later pin edge (feedback first, which includes the reference delay).
4. The register is written about 0.27 ns after `valid`. Every bit of the word has crossed half supply at least 67 ps before `ready` rises.
5. `ready` rises 0.39 ns after `valid`, and the words hold until the next write.

A word is usable only with `valid` and `ready` both high at the sample. At lock `valid` rises about 0.28 ns after `fb` and `ready` about 0.68 ns after it, well before `clk_dig` at 2.0 ns. A conversion whose later edge comes less than about 0.7 ns before `clk_dig` (0.96 ns at ss) is not ready in time, and the logic must then only reload T from the next usable word.

## Results

Bench `benches/blocks/tdc.py` runs one transient with 18 conversions from 20 ps to 1.9 ns in both edge orders, a stopping-point sweep of 40 conversions with the feedback first and pin intervals of 0 to 24 ps, and four periods at 250 MHz with a 170 ps interval (feedback first) for power. Intervals are taken at the TDC pins. LSB and offsets come from one least-squares fit, word times LSB = |interval| + offset, with a common slope and one intercept for each edge order as seen by the ring (`early`). Every figure comes from one run of this bench on the schematic at the corner named.

We ran the bench once at each corner, with nominal and with doubled wire loads (cwire = 0.3 fF), each run alone in its own folder, three at a time on a host shared with other simulations. The run at ss with doubled wire loads went through a wrapper that also wrote a table of the copy, the clock latch and the counter clock, which changes no figure.

| figure | tt | ss | ff | tt, doubled wire | ss, doubled wire | ff, doubled wire |
|---|---|---|---|---|---|---|
| LSB (ps) | 11.72 | 15.86 | 8.85 | 15.65 | 21.99 | 11.83 |
| counted phase (GHz) | 5.33 | 3.94 | 7.06 | 3.99 | 2.84 | 5.29 |
| offset, feedback first (ps) | 160.1 | 232.3 | 112.3 | 220.1 | 335.4 | 147.9 |
| offset, reference first (ps) | -170.9 | -262.8 | -130.0 | -248.5 | -337.8 | -161.7 |
| later pin edge to `valid`, most (ps) | 257 | 363 | 186 | 353 | 514 | 247 |
| `valid` to `ready` (ps) | 399 | 593 | 275 | 563 | 859 | 374 |
| word settled before `ready`, least (ps) | 68.7 | 121.0 | -0.3 | 110.4 | 178.6 | 27.3 |
| `clear` to `valid` fall, least (ps) | 114 | 159 | 84 | 154 | 219 | 110 |
| `clear` to `ready` fall, least (ps) | 203 | 280 | 150 | 275 | 389 | 199 |
| words off by a turn in the sweep (`tdc_wrap_errors`) | 0 | 0 | 0 | 0 | 0 | 0 |
| largest running sum of word error (LSB) | 1.77 | 1.97 | 1.88 | 1.40 | 2.17 | 1.92 |
| widest gap between stopping points (LSB) | 1.01 | 1.26 | 1.52 | 1.05 | 7.69 | 1.41 |
| illegal or mismatched codes (`tdc_bad_words`) | 1 | 0 | 0 | 0 | 0 | 1 |
| power at 250 MHz (mW) | 0.0148 | 0.0139 | 0.0183 | 0.0200 | 0.0175 | 0.0244 |
| bench CPU, one thread (s) | 444 | 431 | 996 | 515 | 526 | 381 |

The offsets contain the reference delay. Their half-difference (165 ps at tt) is the built-in delay, and their half-sum (-5 ps at tt) is the static offset between the two input paths. At the set point of 15 LSB the feedback edge leads the reference by about 13 ps at the pins (tt, with the loop run's LSB and offset). The running sum is the quantity of the loop's TDC row: the sum over the sweep of word times LSB, less the pin interval and the feedback-first offset. A word off by a turn would count twice there, once for itself and once for the word after it.

Every run read `tdc_wrap_errors` = 0, against 2 at ss with doubled wire loads before the counter's clock latch was added (see the failure note on the copy of stage 7 catching up). The LSB grows by a third with doubled wire loads, because wire capacitance is a large part of each ring node. Against the runs before the change (this section's figures as they stood, and a run alone at ss with doubled wire loads), the LSB, the feedback-first offset and the `valid`, `ready` and `clear` timing moved by under 1.2 ps. The reference-first offset moved by about 2 ps or less at nominal wire loads and by 7 to 8 ps with doubled wire loads (-256 to -248.5 ps at tt, -345.0 to -337.8 ps at ss), which we have not explained. The power rose by about 5 to 10% with the latch and its gate.

Two figures depend on where the ring happens to stop, and the change moved the stops slightly. The bench on the circuit as it stood, run again at tt beside these, read no illegal code and a running sum of 1.34 LSB (461 s), against one illegal code and 1.77 LSB with the clock latch. We have not shown where the stops moved.

- One word at tt (a linearity conversion with the reference 120 ps first) and one at ff with doubled wire loads read 10000001, phase0 set while the copy had not yet seen the wrap. The logic reads it as position 14, and the bench counts it as illegal.
- At ff the least settling before `ready` is -0.3 ps. The phase2 register bit of one conversion, written from a ring node in mid-swing, flipped back 40 ps after its write pulse and crossed half supply 0.3 ps after `ready` rose. The count bits of that conversion had settled 49 ps before `ready`.

The ff run stalls at an input edge with the 5 ps step and is repeated at 2 ps, which sets its CPU time.

The bench clears the TDC a fixed time after the later pin edge of each swept conversion, and that time follows the corner and the wire load:

| corner | `ready` after the later pin edge (ns) | clear, nominal wire loads (ns) | clear, doubled wire loads (ns) |
|---|---|---|---|
| tt | 0.66 | 1.1 | 1.3 |
| ss | 0.96, 1.37 with doubled wire loads | 1.3 | 1.7 |
| ff | 0.46 | 1.1 | 1.1 |

Between nominal and doubled wire loads the clear is interpolated linearly in `cwire`. Every clear leaves at least 0.33 ns after `ready`, which is what ss with doubled wire loads has at 1.7 ns, and the bench prints the least time from `ready` to the clear over the swept conversions (`tdc_ready_to_clear_ps`) with the clear it used (`tdc_clear_after_ps`). At ss with doubled wire loads `valid` rises 0.52 ns after the later edge and `ready` 0.86 ns later, so a clear at 1.1 ns, as in the first release, came before `ready` and the bench stopped. There the LSB is 21.9 ps and `ready` follows `valid` by 859 ps, and before the counter's clock latch was added the stopping-point sweep found two words whose counter and phase register disagreed by a turn (run `blocks` at ss with doubled wire loads, outside CI, CI's run, and the bench run alone). The failure note on the copy of stage 7 catching up gives the cause. The loop's measurement below keeps the 1.1 ns clear, which every loop corner allows, so that its deck stays as its offsets were taken.

The run's cost follows its simulated time, because the TDC is held and idle for most of each swept conversion and every time point up to the 5 ps limit is still taken. At tt the 1.1 ns clear cut the run from 160 to 124 ns, from 34,480 to 27,280 time points and from 103,000 to 88,500 iterations (runs `blocks` at tt before and after, 516 and 427 s of CPU on a shared host). LSB, offsets, the stopping-point figures, the ready delay and `valid` timing came out the same to six digits. The word's least settling before `ready` moved from 70.3 to 67.5 ps (68 ps with the first release's 1.1 ns clear), `clear` to `valid` and to `ready` by under 0.03 ps and the power by 0.03%.

At ff the 5 ps attempt still stalls at an input edge, now after 51 ns and 152 s of CPU, and the 2 ps run that follows took 64,517 time points and 884 s against 82,515 points and 1,100 s before (with a failed attempt of 218 s). There the LSB and offsets moved by under 0.01 ps, the running sum of word error from 2.10 to 2.08 LSB, the widest gap from 1.54 to 1.51 LSB and the word's least settling before `ready` from 42.6 to 42.1 ps (runs `blocks` at ff before and after). The TDC is the longest single run of the blocks bench, so at ff its two attempts, about 17 minutes on a shared host, set the bench's wall time.

### Two counters

The table above was run on the TDC with one counter, before the second counter was added. With two counters the bench decodes every word from both counters through the logic's decode (`measure.tdc_step`). `tdc_wrap_errors` counts the words whose chosen difference is a turn away from the pin interval, plus the fine stops whose chosen count disagrees with the phase word (below). The bench prints how many differences each counter gave and how many words were skipped.

We ran the whole bench once at tt with two counters (`tdc.measure` called as the blocks bench calls it, schematic, two ngspice runs at a time at nice 5, on eight cores shared with other simulations). Beside the single-counter figures of the table above:

| figure | tt, one counter | tt, two counters |
|---|---|---|
| LSB (ps) | 11.72 | 12.02 |
| offset, feedback first (ps) | 160.1 | 160.3 |
| offset, reference first (ps) | -170.9 | -156.9 |
| later pin edge to `valid`, most (ps) | 257 | 257 |
| `valid` to `ready` (ps) | 399 | 399 |
| word settled before `ready`, least (ps) | 68.7 | 69.4 |
| words off by a turn (`tdc_wrap_errors`) | 0 | 0 |
| largest running sum of word error (LSB) | 1.77 | 1.94 |
| widest gap between stopping points (LSB) | 1.01 | 1.36 |
| illegal or mismatched codes (`tdc_bad_words`) | 1 | 1 |
| differences from stage 7's counter |  | 52 |
| differences from stage 3's counter |  | 8 |
| words skipped |  | 0 |
| power at 250 MHz (mW) | 0.0148 | 0.0186 |
| devices | 470 | 610 |
| main transient CPU, one thread (s) | 444 | 386 |

With the second counter the reference-first offset moved by 14.0 ps and the power rose by 25%, which we have not explained. The whole sign-off run of this release (`.ci/run` on a fresh clone) ran the whole bench at every point, with the new register write:

| figure | tt | ss | ff | tt, doubled wire | ss, doubled wire | ff, doubled wire |
|---|---|---|---|---|---|---|
| LSB (ps) | 11.95 | 16.33 | 9.05 | 15.93 | 22.16 | 12.00 |
| offset, feedback first (ps) | 160.5 | 234.8 | 113.1 | 221.0 | 333.9 | 147.6 |
| offset, reference first (ps) | -173.2 | -245.2 | -126.7 | -238.4 | -358.7 | -168.1 |
| `tdc_wrap_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| words from stage 7, stage 3, skipped | 53, 9, 0 | 50, 12, 0 | 46, 13, 3 | 56, 6, 0 | 56, 4, 0 | 50, 10, 2 |
| fine stops, chosen count off its phase word | 76, 0 | 80, 0 | 84, 0 | 80, 0 | 80, 0 | 76, 0 |
| forced slips, errors after them | 2, 0 | 2, 0 | 2, 0 | 2, 0 | 2, 0 | 2, 0 |
| illegal or mismatched codes | 0 | 0 | 0 | 0 | 1 | 0 |
| word settled before `ready`, least (ps) | 67.3 | 58.4 | 22.8 | 73.9 | 108.2 | 52.7 |
| largest running sum of word error (LSB) | 1.24 | 1.96 | 2.14 | 1.09 | 1.52 | 1.86 |
| seeds: words off, bad words, LSB range (ps) | | 0, 0, 15.65 to 16.80 | 0, 0, 8.80 to 9.26 | | | |
| power at 250 MHz (mW) | 0.0185 | 0.0160 | 0.0231 | 0.0244 | 0.0214 | 0.0295 |
| CPU: main run, stops and slips, seeds (s) | 316, 460 | 341, 387, 760 | 635, 368, 1263 | 335, 485 | 387, 542 | 313, 428 |

The block bench's running sum of word error (40 stops over a turn) is not a loop row; it read 2.14 LSB at ff here.

### Fine stops

The bench steps the stop across the four counted edges: stage 7 at positions 7/8 and 15/0, and stage 3 at 3/4 and 11/12. Every stop is a run of its own, one conversion with the feedback first from the start state (ring at position 0, stage 7's counter at 0, stage 3's at 22), so that each stop is repeatable and carries no residue from earlier conversions. The edges are taken in the ring's second turn (19.5 to 31.5 LSB from the start), which every corner reaches with the feedback first.

- The first two stops of an edge are aimed one LSB apart from the LSB and feedback-first offset of the results table at the corner, interpolated in `cwire`, and moved by an LSB until the phase words place them on the two sides of the edge.
- The phase word then bisects the edge to 0.2 ps.
- Eleven stops step across it in 0.1 ps, from 0.5 ps before to 0.5 ps after the bisected edge.

We aim from the corner's figures and bisect, rather than compute the edge from the bench's own fit, because the first conversion from the start state does not follow the fitted line: at ss with doubled wire loads it crossed two positions in 22 ps, one LSB. A bisection on the phase word lands on the edge whatever that error is. The stops run in their own folders beside the main transient, through the same runner.

The phase word places each stop on one side of its edge, and each counter's T must match that place exactly. The counter chosen is the one that `tdc_step` takes between the stop and a word at position 5 with the start state's counts, which lies clear of both edges, so the stop alone decides. The bench prints:

| figure | meaning |
|---|---|
| `tdc_fine_stops` | stops run, bisection and steps together |
| `tdc_fine_errors` | stops whose chosen counter disagrees with the phase word, also counted in `tdc_wrap_errors` |
| `tdc_fine_unread_slips` | stops where the counter not chosen is a turn off |
| `tdc_fine_bubbles` | stops with an illegal phase code |
| `tdc_fine_edge_7_8_ps` and the other edges | fb-first pin interval of the bisected edge |
| `tdc_fine_split_7_8` and the other edges | least \|p - n\| of the counted stage at the rise of `valid` over the edge's stops, in supply units |

A split well under 1 shows that the stops held the counted stage in mid-transition.

### Forced slips

Two more runs start from a fine stop's edge and force a slip on the counter that is not read. The first conversion stops on the slipped counter's own counting edge (15/0 for stage 7, 11/12 for stage 3), so the next difference comes from the other counter. After its word is written, while the ring is held, a bench current source (`Islip7` on `xtdc.count_clock` or `Islip3` on `xtdc.count3_clock`, zero in every other run) pulls 400 uA out of the clock node for 80 ps and then pushes as much in, so the clock rises whichever level it held. Three more conversions follow, placed mid-way between the zones or on the other counter's edge, so that later differences come again from the slipped counter. A slip shows as a move of T3 - T7 by whole turns between the first two words.

| figure | meaning |
|---|---|
| `tdc_forced_slips` | runs in which the pulse moved its counter by one to four turns |
| `tdc_forced_slip_turns` | turns the pulses put on the counters, summed |
| `tdc_forced_slip_errors` | differences a turn away from their pin interval, plus every run whose counter did not slip; must be 0 |

### Results of the fine stops and forced slips

Both runs are on the schematic, through the bench's runner with two ngspice runs at a time at nice 5: the whole bench at tt, and the fine stops and forced slips alone at ss with doubled wire loads (`tdc.stops_part`).

| figure | tt | ss, doubled wire |
|---|---|---|
| fine stops | 76 | 80 |
| chosen count off its phase word (`tdc_fine_errors`) | 0 | 0 |
| counter not chosen a turn off | 0 | 0 |
| illegal phase codes | 0 | 0 |
| edge 3/4, fb-first pin interval (ps) | 66.88 | 88.85 |
| edge 7/8 (ps) | 114.13 | 176.12 |
| edge 11/12 (ps) | 162.11 | 264.43 |
| edge 15/0 (ps) | 209.17 | 352.39 |
| least split of stage 3 at 3/4 | 0.116 | 0.132 |
| least split of stage 7 at 7/8 | 0.009 | 0.099 |
| least split of stage 3 at 11/12 | 0.074 | 0.144 |
| least split of stage 7 at 15/0 | 0.135 | 0.137 |
| forced slips, of 2 | 2 | 2 |
| turns they put on the counters | 3 | 5 |
| `tdc_forced_slip_errors` | 0 | 0 |
| stop and slip runs | 79 | 82 |
| their CPU, one thread each (s) | 667 | 791 |
| wall time of the part (s) | 562 | 410 |

Every fine stop read its chosen count right, and no counter slipped at any stop, chosen or not. Every difference of the forced-slip runs was right. The pulse put two turns on stage 7's counter at both corners, and one turn on stage 3's at tt and three at ss with doubled wire loads (the first flop toggled more than once). At tt the third stop of stage 3's run landed at position 1 instead of on stage 7's edge, so every later difference of that run came from stage 7, and stage 3's own later differences were exercised only at ss.

The fine stops and slips take about 1.7 times the main transient's CPU at tt (667 against 386 s), so the TDC part now costs about 1050 s of one core there. They run beside the main transient, and with two runner slots the part took 562 s of wall time at tt. At ff, where the main transient alone takes about 1000 s, they should fit beside it in a free slot, but that has not been run. The other corners, and tt with doubled wire loads, have not been run with the fine stops.

### Bisection onto stage 7's decision

`make tdc-bisect CORNER=ss CWIRE=3e-16` runs outside CI. It bisects a fine stop onto stage 7's copy decision at 7/8 and at 15/0 (the phase7 bit is the only bit that differs across either) to 0.1 fs, the two edges at once, and prints the words at both ends of each final bracket with each counter's error in turns. We ran it once at ss and once at ff with doubled wire loads, on this TDC (after) and on the single-counter TDC of the previous release (before). The runs before used this bisection with that release's deck cut back to one counter, so only stage 7's count was read there.

| run | edge | final bracket, fb-first pin interval (ps) | phase words at its ends | stage 7's count | stage 3's count | counter read | stops | CPU of the run (s) |
|---|---|---|---|---|---|---|---|---|
| before, ss | 7/8 | 169.5073247 to 169.5074086 | 01111111, 11111111 | right at both | | stage 7 | 22 | 225 |
| before, ss | 15/0 | 343.1127644 to 343.1128483 | 10000000, 00000000 | right at both | | stage 7 | 22 | |
| before, ff | 7/8 | 126.5955862 to 126.5956764 | 01111111, 11111111 | right at both | | stage 7 | 19 | 179 |
| before, ff | 15/0 | 221.1802594 to 221.1803497 | 10000001, 00000001 | right at both | | stage 7 | 19 | |
| after, ss | 7/8 | 176.1151291 to 176.1152130 | 01111111, 11111111 | right at both | right at both | stage 7 | 20 | 246 |
| after, ss | 15/0 | 352.4553939 to 352.4554778 | 10000000, 00000000 | right at both | right at both | stage 3 | 20 | |
| after, ff | 7/8 | 130.8598990 to 130.8599892 | 01111111, 11111111 | right at both | right at both | stage 7 | 19 | 194 |
| after, ff | 15/0 | 226.8014770 to 226.8015672 | 10000000, 00000000 | right at both | right at both | stage 3 | 19 | |

Each run took about 2 minutes of wall time. No count slipped, before or after. At 7/8 stage 7's own counter is read, and stage 3's count was right at both ends too. The single counter slipped at ss with doubled wire loads only where the stop fell within a few attoseconds of the decision (see the architecture, section Blocks), well inside a bracket of 0.1 fs, so this resolution does not reach that window and the runs before do not show the slip. Before the change, at ff, the copy decided the wrap while phase0 was already set, so both ends read a bubble or position 1. The logic reads 10000001 as position 14, which agrees with the count of 1 there.

## Register write under mismatch

The register latches are written through a clocked inverter of stacked devices against a 250 nm keeper. Its enable devices have 2 fins, and the pulse comes from `tdc_write_pulse`, three inverters of 100 nm devices and a NAND. With the loads of the nineteen latches the pulse at `write` is 70 ps wide at tt, 97 ps at ss and 53 ps at ff, against 44, 62 and 33 ps from `tdc_pulse` with the 1-fin latches (a scratch deck of the pulse cell, its two drivers and nineteen latches, outside the bench). `ready` starts from the first inverter of the delay line, so the slow cell of the ready chain starts 8 to 19 ps earlier than it did from the end of the old pulse, and the longer pulse does not move `ready` towards the loop's clear. The failure note on register latches left unwritten with offsets gives the fault this fixes.

At ss and ff with nominal wire loads the bench also runs ten mismatch seeds (1 to 10). Every TDC device draws its own threshold offset (`delvtrand`, Gaussian, sigma 15 mV), and the bench's drivers draw none. A seed is one short run of 13 conversions, all with the feedback first: a start, ten conversions with pin intervals spread over 300 ps by the golden ratio so that the stops fall all round the turn, and paced conversions of 170 and 700 ps. ff runs at the 2 ps step, since the bench's 5 ps stalls there.

Each pair of successive words is decoded with `measure.tdc_step`, and each counter's own difference is decoded as well where its stage was at least one LSB from its counting edge at both stops. A pair is off by a turn (`tdc_seed_wrap_errors`) when any of these differences lies more than 8 LSB from the pin interval plus the offset, with the seed's LSB and offset fitted over its clean words. A word is bad (`tdc_seed_bad_words`) when it is not valid and ready at the clear, when `early` is low, when its complement or its Johnson code is wrong, or when the two counters and the phase word disagree on T. The bench prints the worst seed of each figure, the seeds with any fault (`tdc_seed_failing`), the spread of the LSB over the seeds, and the latest `ready` after the later pin edge (`tdc_seed_ready_after_edge_ps`).

We ran the seeds alone for each column below, one or two ngspice runs at a time, and the whole bench once at tt. The column before the fix is the circuit as it stood with the second counter, run with an earlier form of the seed part whose intervals spread over 24 ps.

| figure | ss | ff | ff, before the fix |
|---|---|---|---|
| seeds with a fault (`tdc_seed_failing`) | 0 | 0 | 5 |
| pairs off by a turn, worst seed | 0 | 0 | 8 |
| bad words, worst seed | 0 | 0 | 8 |
| LSB over the seeds (ps) | 15.65 to 16.80 | 8.80 to 9.26 | 9.03 to 9.33 in the clean seeds |
| largest running sum of word error, worst seed (LSB) | 1.84 | 1.60 | 19.1 |
| `ready` after the later pin edge, latest (ps) | 965 | 464 | 466 |
| CPU of the ten seeds, one thread (s) | 923 | 1826 | 1299 |

Before the fix the failing seeds were 3, 5, 6, 8 and 10. At ss `ready` came 930 to 965 ps after the later pin edge, which leaves at least 135 ps before the loop bench's clear at 1.1 ns. The seeds were not run on the circuit before the fix at ss.

The seeds add 923 s of one core to the bench at ss and 1826 s at ff. In the blocks bench they run three at a time in its slots beside the other blocks, so at ff they add about ten minutes of wall time. They take that point from about 1064 s of one core to about 2900 s, far past the plan's 15 minutes.

The whole bench at tt on the circuit with the fix and both counters (run alone, two ngspice runs allowed, 419 s of CPU) read against the single-counter column of the results table:

| figure | tt, both counters and the new write | tt, results table |
|---|---|---|
| LSB (ps) | 11.95 | 11.72 |
| offset, feedback first (ps) | 160.5 | 160.1 |
| offset, reference first (ps) | -173.2 | -170.9 |
| later pin edge to `valid`, most (ps) | 258 | 257 |
| `valid` to `ready` (ps) | 391 | 399 |
| word settled before `ready`, least (ps) | 67.3 | 68.7 |
| `clear` to `valid` fall, least (ps) | 114 | 114 |
| `clear` to `ready` fall, least (ps) | 202 | 203 |
| `tdc_wrap_errors` | 0 | 0 |
| largest running sum of word error (LSB) | 1.24 | 1.77 |
| widest gap between stopping points (LSB) | 1.55 | 1.01 |
| `tdc_bad_words` | 0 | 1 |
| power at 250 MHz (mW) | 0.0185 | 0.0148 |
| bench CPU, one thread (s) | 419 | 444 |

This bench decodes only the stage 7 counter. The LSB is 2% longer, which fits the second copy's load on stage 3, and the power is 25% higher with the second counter. We have not separated the two changes at tt.

## At the loop's step

The loop run integrates with trap at a fixed 2 ps step, and the ring runs faster there than at the 5 ps of the block bench. The loop bench therefore measures the TDC again at its own step and options (`tdc.lock_sweep` and `tdc.lock_train` called with the deck's step and `rshunt`, each in its own ngspice run and process), with the loop's `fb` drivers and `clear` 2 ns after `fb`:

- a short sweep of four intervals (20, 60, 250 and 1400 ps) in both edge orders gives the LSB and the reference-first offset. The longest interval sets the LSB and the short ones lie where the loop's own words fall;
- a train of 28 conversions paced at 4 ns, with pin intervals from 25 ps feedback first (at or a little past the set point, whose interval is 4 to 20 ps at the four points of the loop runs) to 50 ps reference first, stepped by the golden ratio, gives the feedback-first offset at lock from its last 27 words. The ring keeps its residue, so the running sum of word times LSB less the interval grows by the offset each conversion and stays within about one LSB of that line. The offset is the slope of a straight line through the running sum, not a mean of the words, which would be good only to one LSB over their count. The slope's standard error, from the scatter of the sum about the line, is printed as the offset's uncertainty. With the span of 30 ps feedback first to 40 ps reference first used until the set point moved to 15 LSB, the intervals stopped the ring at 12 of its 16 positions at every corner.

For an ideal quantiser over these intervals, with random LSB, offset and start residue (`test_lock_offset_error_covers_the_true_offset`), the slope's error is about 0.007 LSB RMS and its standard error tells it within a factor of 1.5. The mean of the same words would be good only to 1/27 LSB.

The phase words are decoded there as the logic decodes them, by counting ones, so a stop in mid-edge (10000001, position 14) gives a usable word and not a failed measurement. The block bench keeps its stricter reading and counts such a word as an illegal code.

The sweep covers 28 ns of simulated time and the train 116 ns, as long as the single run of the sweep and 24 paced conversions that it replaced. That single run took 915 to 943 s of one core at each corner in the loop runs at the set point of 16 LSB (four at once on eight cores shared with other runs).

The two runs were made alone at ff and then tt (`loop.tdc_gain` on the schematic, 2 ps, trap, `rshunt`, at nice 5 on eight cores that carried eight to ten other simulations), and the former single run once at tt on the same shared host right after them:

| figure | ff | tt | tt, former single run |
|---|---|---|---|
| LSB (ps) | 8.834 | 11.485 | 11.485 |
| fb-first offset (ps) | 112.04 | 159.01 | 159.26 |
| its standard error (ps) | 0.145 | 0.157 |  |
| its standard error (LSB a word) | 0.0164 | 0.0137 |  |
| residue span (LSB) | 2.49 | 1.83 |  |
| stop positions visited | 13 | 11 | 13 |
| running sum's uncertainty over 32 words (LSB) | 3.02 | 2.26 |  |
| sweep CPU (s) | 97 | 101 |  |
| train CPU (s) | 322 | 373 | 347 (both parts) |
| wall time (s) | 325 | 399 | 348 |

The offsets of the loop runs' table (111.7 ps at ff, 159.3 ps at tt) lie 0.3 ps from these, about 2 standard errors, inside the former figure's bound of one LSB over 23 words. The standard error is 0.014 to 0.016 LSB a word, not the 0.007 of an ideal quantiser, because the ring's stop positions are unequal and the running sum strays further from its line than one LSB. The same spread makes the residue span 1.8 to 2.5 LSB where an ideal quantiser gives 1, so the running sum's largest value carries 2.3 to 3.0 LSB of its own uncertainty, more than its limit of 2, and a circuit change is judged by the slope. The train took about 7% more CPU than the single run it replaced at tt, so the loop's setup may grow by under a minute where the TDC side is the longer.

The step moves the figures as follows, at tt, from one run of the interval sweep and 16 conversions at a constant 30 ps each (`tdc.gain` as it stood before, offset as the mean of those words, good to about 0.7 ps):

| step | LSB (ps) | offset at lock (ps) | error of a 2 ps word at the set point read with these figures (ps) |
|---|---|---|---|
| 5 ps | 11.73 | 159.0 | +4.1 |
| 2 ps | 11.44 | 158.4 | 0 |
| 1 ps | 11.46 | 159.5 | -0.7 |

From 5 ps to 2 ps the LSB falls by 2.5%, which puts about 4 ps (0.36 LSB) on every word at the set point of 16, and that is what the loop's running sum took in its first runs. From 2 ps to 1 ps the LSB moves by 0.2% and the offset by about 1 ps, within what 16 conversions resolve.

At a set point of 16 LSB, one whole turn, the loop stopped the ring at the same position in every conversion, and in the loop runs at ss its words at the boundary of positions 15 and 0 read about 0.2 LSB above the offset averaged over the turn. We tried to hold the ring at that boundary with two short runs at ss (2 ps, `rshunt`, the loop's drivers, `clear` 2 ns after `fb`, schematic with the clock latch): a positioning conversion after the start, then 20 conversions paced at 4 ns at the set point, 20.72 ps feedback first (16 LSB less the offset, with the loop run's 15.94 ps and 234.3 ps at ss). The positioning conversions ran the ring for only 2 and 6 LSB, where the advance is far from linear, so the ring stopped at positions 1 and 13 and not at the boundary. At both positions every one of the 20 words read exactly 16, so the advance there is 16 LSB to within 0.05 LSB, and no bias of 0.2 LSB appears away from the boundary. The boundary itself was not reached, and the runs (595 and 611 s) were made with a script outside the bench.

## Known weaknesses

- The LSB is 15.8 ps at ss, above the 12 ps of the plan, and 8.85 ps at ff, where the counted phase runs at 7.1 GHz against the 6 GHz of the plan. The ring is not regulated, the kit's delay spreads by about 1.8 between ss and ff, and the ring was sized for the middle. A chain of three counter flops toggled correctly from a 7.1 GHz clock at tt, ss and ff in a separate check.
- `ready` comes 0.27 ns after `valid` at ff and 0.59 ns at ss, because its delay is made of long-channel devices.
- The held residue floats. Leakage and charge sharing with the rail nodes of a half move it during a hold, so the running sum reaches 1.3 to 2.1 LSB over 40 conversions.
- A register bit written from a ring node in mid-swing resolves through a 250 nm keeper, and this sets the least settling margin before `ready`.
- The stopping-point sweep covers a turn with gaps of up to 1.5 LSB, since its step comes from the pin intervals and not from a fitted LSB.
- A very short run can read one step back (a difference of 511).
- There is no parity bit on either counter. A count that slipped by one while it was read shifts every later T by 16 LSB and is seen by the logic as one word 16 LSB off. Before the counter's clock latch, one slipped at ss in the loop bench's measurement at 2 ps (a paced conversion of -9.4 ps read 30 where 14 was due) and two at ss with doubled wire loads in the block bench, all when the counter clock followed the copy of stage 7 while it caught up. The loop bench still counts such words (`tdc_paced_turns`) and takes them off its offset at lock.
- The counter's clock latch passes a wrap that comes within a few tens of picoseconds of the stop only after the copy has closed, about 35 ps after the stop at tt and 100 ps at ss with doubled wire loads, so a full ripple of the counter can start that much later before the register write.
- The TDC has 610 devices, 160 over its budget of 450. The second counter takes 140 of them and the first counter's clock latch and its gate 20.
- The decode keeps each counter away only from its own counting edge. Stage 7's copy also decides at 7/8, where its counter is read, and a false clock pulse there would put a turn on a word. The slip found in review came at that step. The bisection onto 7/8 at ss and ff with doubled wire loads read no slip at 0.1 fs, which does not resolve a window of attoseconds. Keeping each counter clear of both of its stage's decisions (7, 8, 15 and 0 for stage 7, and 3, 4, 11 and 12 for stage 3) leaves zones a quarter turn apart. Every word whose step is 4 or 12 LSB modulo 16, as near the loop's start, can then fall in alternate zones and be skipped for as long as the step holds, and in the loop bench's synthetic run two words in a row were skipped at the start. We kept the rule on the counting edges, which never skips two words in a row.
- A phase register bit written from a ring node in mid-swing can flip back after the write pulse. At ff one did so 0.3 ps after `ready` rose.
- Mismatch has been run at ss and ff with nominal wire loads only, ten seeds at each, in runs of 13 conversions. Neither tt nor doubled wire loads has been run with offsets, and the single-counter TDC of the results table was not run with the new register write.
- A seed's LSB is fitted from integer words over 700 ps, so it is good to only about 1.3% at ff and 2.3% at ss. The spread of the LSB over the seeds is no finer than that.
- The seeds cost 923 s of one core at ss and 1826 s at ff, more than the rest of the TDC bench at either corner.
