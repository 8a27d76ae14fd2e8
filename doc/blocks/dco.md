# DCO

The DCO is a four-stage pseudo-differential ring with eight nodes. Each stage is a pair of inverters (264 n fins and 160 p fins at 40 nm) with a cross-coupled pair of half-size inverters between its two outputs, and the fourth stage feeds the first with its outputs swapped. `ck_p` and `ck_n` are ring nodes 3 and 7, which are opposite. Every figure below comes from the schematic (xschem leaves under the hand-written `spice/dco.sp`) with 240 transistors, against a budget of 300.

Both banks are MOS varactors, nmos_lvt with the gate on a ring node and source and drain on a control line. A line at vdd keeps the channel from forming and leaves only the overlap and fringe capacitance, and a line at 0 V lets the node invert the device for the upper part of its swing.

- The band bank is binary. Every ring node carries all eight bits, bit k being 16 times 2^k fins at 55 nm, so bit 7 has 2,048 fins on each node. A band bit at 1 removes its capacitance.
- The fine bank is 64 units of 12 fins at 20 nm, unit k on ring node k mod 8. A fine unit at 1 moves to its lower capacitance.

Because the two banks are the same kind of device, the fine range covers at least 1.6 band steps in every band measured at every corner, and the binary weights follow the fin counts. No bank net is a wire load of its own apart from the eight band lines, which are held by their drivers, so `{cwire}` moves the bands together and leaves their steps alone.

Each band line has its own driver, because a line that carries thousands of varactor fins must stay AC ground and because the loop steps the band while the output gate is open. Line k carries 128 times 2^k varactor fins, so the drivers (`dco_driver0` to `dco_driver7`) are four inverters whose last two stages scale with the line:

| stage | n fins | p fins | purpose |
|---|---|---|---|
| 1 | 8 | 10 | input, the same on every line |
| 2 | 64 | 12 | strong fall and weak rise, so a line rises after the others fall |
| 3 | 4 times 2^k | 4 times 2^k | an eighth of the output stage |
| 4 | 32 times 2^k | 40 times 2^k | a quarter of the line's varactor fins |
| stage 2 load | 4 times (128 - 2^k) | the same | gate load that makes stage 2 see line 7's load on every line |

Every line therefore slews alike and switches at the same time after its input, within 2 ps. A rising line crosses half supply 40 to 50 ps after a falling one, so a band step adds the new capacitance before it removes the old. Without that lag the ring sees the switching bits all removed for a few picoseconds, because a varactor is only strongly coupled while its line is a threshold below the ring node. The output stage of line 7 (4,096 and 5,120 fins) is a quarter of its 16,384 varactor fins and holds it at about 1 Ohm. The input of every driver is 8 n and 10 p fins, which present 0.8 fF at either rail and 4.3 fF at mid-swing (tt), a time constant of at most 9 ps on the logic's 2 kOhm. The fine lines are driven directly from the pins.

The ring is lightly starved. `ibias` ends in a 2-fin diode at 40 nm, which is mirrored 640:1 into the footer shared by the 16 NMOS of the ring, with 4 pF (scaled by `{cscale}`) from the tail to vss. At 20 uA the tail runs at 50 to 92 mV over the corners.

## Ports

| port | direction | function |
|---|---|---|
| `band0` to `band7` | in | band code, `band0` the LSB, 0 V or vdd, one driver input (8 n and 10 p fins) each |
| `fine0` to `fine63` | in | thermometer fine code, 0 V or vdd, one 12-fin varactor each |
| `ibias` | in | bias current sunk by the DCO, from the bias block |
| `ck_p`, `ck_n` | out | ring nodes 3 and 7 |
| `vdd`, `vss` | supply | 0.7 V |

Every code raises the frequency as it rises. The DCO was designed for 20 uA in `ibias`. Into this diode the bias block sources 19.2 uA at tt and 17.3 uA at ss, at 0.430 V on `ibias` at tt, and every bench of the DCO runs on that current.

## Bench

The bench (`benches/blocks/dco.py` with the deck `benches/decks/dco.sp`) takes `ibias` from the bias block (subcircuit `bias`) with a wire load on `ibias`, as in the loop deck. It drives every control from a DC level through 2 kOhm and loads `ck_p` with a 2-fin divider inverter and both outputs with a 2-fin buffer inverter, each driving 0.5 fF. A run starts from `.ic` with the ring held and one edge pending, drops two cycles and measures five, at 50 steps a cycle of trap. Once per corner a settling run starts the bias as the loop deck does, with the enable rising through 2 kOhm at the end of the 10 ps power-on pulse, and runs band 128 for 40 cycles. Every later run holds the enable high and starts every node of the bias block, `ibias` and the tail at the levels of that run's last five cycles, because from the enable edge `ibias` takes about 5 ns to come within 0.01% of its final level. The settling run fails when `ibias` still moved by more than 0.1 mV between its last ten cycles and its last five.

A run stops half a cycle after its last measured edge, at the guessed period divided by 0.97. The time step is set by the guess alone and not by the run's length, so a short run gives exactly the figures of a long one. A ring that runs slower than 0.97 times its guess is run again at the old length of (skip + measured + 1) periods over 0.85, and only the top band's first run, guessed at 7 GHz, starts at that length. Points that need no result of each other run side by side, up to the bench's limit of ngspice runs at once.

The band code sets which bands are run. Six anchor bands give a fit of 1/f against the switched-in capacitance, and from it every band whose fine range can reach 3.0 to 4.0 GHz is run at fine 0 and fine 63, with the window widened until a measured band lies wholly outside the range at each end. These window points are about 150 of the bench's 177 runs, so they drop one cycle and measure three, which cuts their length from 7.7 to 4.6 periods. Every other point, the range ends among them, keeps two and five. The band nearest 4.0 GHz is then run at fine 28 to 36 for ten cycles at 100 steps a cycle, which gives eight single-unit steps, one on each ring node. Points that are compared share their time step, since a change of step moves the frequency by up to 0.2%.

The band step runs last. The DCO starts at fine 32 in band 127 and steps to 128 after 4.3 periods and back after 9.7, then runs 3.5 periods more, so the two steps meet the ring at different phases. Each band pin is driven as the logic drives it, a 20 ps ramp through 2 kOhm. `ck_p` also drives the divider input, and `ck_p` and `ck_n` drive the output gate and buffer (`outbuf`, enabled and with its state set open at the start) into its 40 fF sampler load, as in the buffer's own bench. The run uses trap at a 1 ps step. Within three periods after each step the bench takes the shortest half cycle, high or low, at the buffer output (`dco_band_step_half_cycle_pct`) and at `ck_p` (`dco_band_step_ck_half_cycle_pct`), each as a share of the median period within three periods either side. The same run is made from band 95 to 96, where N = 13 sits at ff. The bench also reports the latest line fall after a step, the least lag of the first rising line behind the last falling one and the widest spread among lines that move the same way, all at half supply.

`fit(folder, corner, target_ghz, cwire, step_ps)` runs four anchors and then the bands around the target at fine 0, 32 and 63. It returns the band, the fine code interpolated between those three points, and the gain in Hz per fine LSB there. On the bias block a 4.0 GHz target at the loop's 2 ps step gives band 178, fine 37.5 and 0.615 MHz per LSB at tt, and band 233, fine 23.3 and 0.710 MHz per LSB at ss (runs `ppm_tt` and `ppm_ss` below). On the ideal 20 uA it gave band 178 and fine 18.4 at tt.

### Fit against the loop deck

Each run below made `fit()` for 4.0 GHz (N = 16) and then one fixed-code run of the loop deck (`fixed_run` of the loop bench) at the fit's band and integer fine code. `block_fit_ppm` is the fixed-code run's frequency before its fine step against 4.0 GHz, and the fit error is the same frequency against the fit's own interpolation at that integer code. Schematic, nominal wire loads. The settling run then used the fit's 2 ps step; it now uses its guess's own step, which moved the start of `ibias` by 0.5 uV at tt.

| run | corner | band, fine | `block_fit_ppm` | fit error (ppm) | loop deck gain (MHz/LSB) | fit gain (MHz/LSB) | CPU of fit and fixed run (s) |
|---|---|---|---|---|---|---|---|
| `ppm_tt` | tt | 178, 37.48 | +59 | +133 | 0.620 | 0.615 | 206 and 482 |
| `ppm_ss` | ss | 233, 23.27 | +117 | +165 | 0.714 | 0.710 | 226 and 463 |

On the ideal 20 uA the loop deck ran 4,800 ppm below the fit at tt, eight times the fine range's half-width, so every loop corner needed a second fit and a second fixed-code run. Both figures now lie within one fine LSB of the target (155 ppm at tt, 178 ppm at ss), against a half-width of the fine range of about 32 LSB. The loop deck runs 133 to 165 ppm faster than the fit predicts at the same code, about 0.9 of a fine LSB, which the loop bench's first fixed-code run measures and takes up on its slope.

## Results

### On the bias block

Schematic. Runs `blocks_tt`, `blocks_ss` and `blocks_ff` are the blocks bench at each corner with one ngspice run at a time, and `dco_tt_wire2x` the DCO part alone at tt with `cwire` = 0.3 fF. `dco1_tt` is the DCO part alone at tt with every point at two skipped and five measured cycles, as before the window points were shortened.

| figure | `blocks_tt` | `dco_tt_wire2x` | `blocks_ss` | `blocks_ff` | `dco1_tt` | limit or budget |
|---|---|---|---|---|---|---|
| `dco_low_ghz`, band 0 at fine 0 (GHz) | 2.184 | 2.183 | 1.821 | 2.389 | 2.184 | at most 3.0 |
| `dco_high_ghz`, band 255 at fine 63 (GHz) | 6.203 | 6.193 | 4.520 | 8.253 | 6.203 | at least 4.0 |
| band 255 at fine 32 (GHz) | 6.160 | 6.149 | 4.493 | 8.184 | 6.160 | at least 4.07 at ss, doubled wire loads |
| `dco_overlap_pct` (%) | 50.65 | 50.65 | 54.26 | 47.40 | 51.41 | at least 5 |
| least fine range (band steps) | 1.95 | 1.96 | 2.14 | 1.89 | 2.06 | at least 1.5 |
| fine LSB at 4 GHz, worst (MHz) | 0.626 | 0.625 | 0.722 | 0.598 | 0.626 | at most 1.0 |
| fine LSB, 63-unit mean (MHz) | 0.611 | 0.611 | 0.714 | 0.582 | 0.612 | |
| band step, smallest to largest (%) | 0.238 to 0.693 | 0.251 to 0.693 | 0.232 to 0.562 | 0.288 to 0.917 | 0.238 to 0.693 | 0.26 to 0.78 |
| band-step half cycle at the output, worst (%) | 49.77 | 49.69 | 49.72 | 49.72 | 49.77 | at least 45 |
| band-step half cycle at `ck_p`, worst (%) | 48.38 | 48.38 | 49.29 | 47.13 | 48.38 | at least 47 |
| band nearest 4.0 GHz | 179 | 179 | 233 | 144 | 179 | |
| bands run at both fine ends | 103 to 181 | 103 to 181 | 164 to 236 | 69 to 146 | 103 to 181 | |
| `ck_p` duty at the band nearest 4 GHz, fine 32 (%) | 50.48 | 50.48 | 48.87 | 52.20 | 50.48 | 47 to 53 |
| power there (mW) | 4.24 | 4.24 | 2.67 | 6.61 | 4.24 | 10 |
| `ibias` while running (V) | 0.430 | 0.430 | 0.449 | 0.406 | 0.430 | |
| CPU of the DCO part, one thread (s) | 708 | 626 | 617 | 859 | 972 | |

On the bias block the whole range runs about 0.4% lower at tt than on the ideal 20 uA below (6.203 against 6.226 GHz at the top, 2.184 against 2.192 at the bottom), and about 0.3% lower at ss. Every row holds with the same margins as before. At ff the least `ck_p` half cycle of the band step stays 0.13% above its 47% budget, as on the ideal source.

Runs `dco_ss_wire2x` and `dco_ff_wire2x` are the DCO part alone at ss and ff with `cwire` = 0.3 fF, one ngspice run at a time, with the same code as the blocks runs. With `dco_tt_wire2x` above they complete the doubled wire loads.

| figure | `dco_ss_wire2x` | `dco_ff_wire2x` | limit or budget |
|---|---|---|---|
| `dco_low_ghz` (GHz) | 1.819 | 2.388 | at most 3.0 |
| band 0 at fine 32 (GHz) | | 2.395 | at most 2.95 at ff |
| `dco_high_ghz` (GHz) | 4.512 | 8.241 | at least 4.0 |
| band 255 at fine 32 (GHz) | 4.484 | 8.172 | at least 4.07 at ss, doubled wire loads |
| `dco_overlap_pct` (%) | 54.27 | 47.83 | at least 5 |
| least fine range (band steps) | 2.13 | 1.92 | at least 1.5 |
| fine LSB at 4 GHz, worst (MHz) | 0.721 | 0.602 | at most 1.0 |
| band step, smallest to largest (%) | 0.230 to 0.563 | 0.288 to 0.913 | 0.26 to 0.78 |
| band-step half cycle at the output, worst (%) | 49.64 | 49.79 | at least 45 |
| band-step half cycle at `ck_p`, worst (%) | 49.29 | 47.13 | at least 47 |
| CPU of the DCO part (s) | 653 | 850 | |

The points of `blocks_tt` and `dco1_tt` differ by -164 to +343 ppm (mean +12 ppm, 177 points), up to about 2 fine LSB, and a band's fine range by -3.6 to +2.9%. The shorter points moved the overlap from 51.41 to 50.65% and the least fine range from 2.06 to 1.95 band steps. The 63-unit mean LSB moved from 0.612 to 0.611 MHz. The range ends, the band steps at the ends of the code and the single-unit steps come from points of unchanged length and did not move. A one-off trace of band 121 at fine 0 at tt, 16 cycles from the same start, shows why the two lengths disagree: the first five cycles run up to 550 ppm fast as the ring leaves its held start, and later cycles scatter by about +-250 ppm at 50 steps a cycle. The bench's five cycles after two skipped read that point 314 ppm above the mean of cycles 8 to 15, so the longer points carry an error of the same size, and neither length gives a point to half a fine LSB.

### On the ideal 20 uA

Schematic. Runs `dco_tt` (tt), `dco_ss_wire2x` (ss with `cwire` = 0.3 fF) and `dco_ff` (ff) of the bench above, with an ideal 20 uA source in place of the bias block.

| figure | tt | ss, doubled wire loads | ff | budget |
|---|---|---|---|---|
| band 0, fine 0 (GHz) | 2.192 | 1.843 | 2.375 | at most 3.0 |
| band 0, fine 32 (GHz) | 2.198 | 1.848 | 2.382 | at most 2.95 at ff |
| band 255, fine 32 (GHz) | 6.183 | 4.525 | 8.168 | at least 4.07 at ss, doubled wire loads |
| band 255, fine 63 (GHz) | 6.226 | 4.552 | 8.236 | at least 4.0 |
| least band overlap, 3.0 to 4.0 GHz (%) | 44.6 | 53.5 | 37.7 | at least 5 |
| least fine range (band steps) | 1.80 | 2.14 | 1.60 | at least 1.5 |
| fine LSB at 4 GHz, worst (MHz) | 0.636 | 0.716 | 0.604 | at most 1.0 |
| fine LSB, 63-unit mean (MHz) | 0.607 | 0.703 | 0.591 | |
| smallest single-unit step (MHz) | 0.596 | 0.684 | 0.580 | |
| band step, smallest to largest (%) | 0.236 to 0.694 | 0.236 to 0.552 | 0.275 to 0.916 | 0.26 to 0.78 |
| band nearest 4.0 GHz | 178 | 231 | 145 | |
| bands run at both fine ends | 102 to 180 | 161 to 234 | 70 to 147 | |
| `ck_p` duty, band nearest 4 GHz, fine 32 (%) | 50.2 | 48.7 | 52.0 | 47 to 53 |
| power, band nearest 4 GHz, fine 32 (mW) | 4.27 | 2.70 | 6.58 | 10 |
| tail voltage (mV) | 65 | 50 | 92 | |
| tuning points run | 177 | 166 | 175 | |
| bench CPU time, one thread (s) | 512 | 407 | 594 | about 600 |

With doubled wire loads the figures move by 0.2% or less in frequency. Runs `dco_tt_wire2x`, `dco_ss` (nominal wire loads) and `dco_ff_wire2x` complete the pairs.

| figure | tt | tt, doubled | ss | ss, doubled | ff | ff, doubled |
|---|---|---|---|---|---|---|
| band 0, fine 32 (GHz) | 2.198 | 2.197 | 1.849 | 1.848 | 2.382 | 2.380 |
| band 255, fine 32 (GHz) | 6.183 | 6.172 | 4.533 | 4.525 | 8.168 | 8.156 |
| least band overlap (%) | 44.6 | 46.5 | 53.4 | 53.5 | 37.7 | 36.7 |
| least fine range (band steps) | 1.80 | 1.86 | 2.14 | 2.14 | 1.60 | 1.56 |
| fine LSB at 4 GHz, worst (MHz) | 0.636 | 0.627 | 0.716 | 0.716 | 0.604 | 0.605 |
| `ck_p` duty (%) | 50.2 | 50.2 | 48.7 | 48.7 | 52.0 | 52.0 |
| bench CPU time (s) | 512 | 489 | 386 | 407 | 594 | 517 |

### After the band drivers were resized

Runs `dco_tt` and `dco_ff` were repeated with the drivers above, schematic, nominal wire loads. The tuning figures barely moved at tt. The overlap and fine range grew because line 7 is now held at about 1 Ohm, so the carry from band 127 to 128 no longer carries the extra step that line ripple gave it. The ss and doubled-wire-load runs were not repeated. The whole bench took 1,055 s of CPU at tt and 1,230 s at ff, the band steps included, on a host running four to five other simulations, so these times do not compare with the table above. Run back to back on that host, one tuning point cost 5.1 to 5.8 s with the new drivers against 4.5 to 4.7 s with the old ones, because the DCO has 46 more devices.

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| band 0, fine 32 (GHz) | 2.198 | 2.203 | 2.382 | 2.387 |
| band 255, fine 32 (GHz) | 6.183 | 6.182 | 8.168 | 8.167 |
| band 255, fine 63 (GHz) | 6.226 | 6.225 | 8.236 | 8.236 |
| least band overlap (%) | 44.6 | 52.0 | 37.7 | 48.1 |
| least fine range (band steps) | 1.80 | 2.08 | 1.60 | 1.92 |
| fine LSB at 4 GHz, worst (MHz) | 0.636 | 0.624 | 0.604 | 0.604 |
| band step, smallest to largest (%) | 0.236 to 0.694 | 0.253 to 0.692 | 0.275 to 0.916 | 0.302 to 0.914 |
| band nearest 4.0 GHz | 178 | 178 | 145 | 144 |
| `ck_p` duty (%) | 50.2 | 50.5 | 52.0 | 52.2 |
| power (mW) | 4.27 | 4.27 | 6.58 | 6.59 |

### Band step with the gate open

Schematic, band-step runs of the bench above. The runs before the change used the single 8-into-128-fin driver on every line in the same deck.

| figure | tt before | tt after | ff before | ff after | limit |
|---|---|---|---|---|---|
| shortest half cycle at the output, 127 and 128 (%) | 40.0 | 49.8 | 38.2 | 49.7 | at least 45 |
| shortest half cycle at `ck_p`, 127 and 128 (%) | 39.1 | 48.7 | 38.3 | 47.4 | at least 47 |
| shortest half cycle at the output, 95 and 96 (%) | 49.5 | 49.8 | 49.4 | 49.8 | at least 45 |
| shortest half cycle at `ck_p`, 95 and 96 (%) | 48.4 | 48.4 | 47.0 | 47.1 | at least 47 |
| latest line fall after the step (ps) | 67 | 40 | 56 | 34 | |
| lag of the first rise behind the last fall (ps) | -42 | 49 | -33 | 40 | positive |
| spread among lines moving one way (ps) | 48 | 1.7 | 44 | 0.9 | |
| CPU time of both band-step runs (s) | 89 | 97 | 55 | 85 | |

The shortest half cycle at `ck_p` is now the ring's own low half, 48.9% of the period at band 127 at tt and 47.6% at ff, or within a few tenths of it. Phase scans with the same sizes stepped 16 times in one run (8 up, 8 down) at phases spread over part or all of a period. At tt, 16 steps at 1 ps over phases 0.53 to 0.77 of a period never went below 48.7%, where a trial driver with half the output stage had reached 47.1%. At ff, 16 steps at 2 ps over a whole period gave 47.4 to 47.7% except at one phase (46.6%), and 16 steps at 1 ps around that phase gave 46.8% at worst, a window of about a twentieth of a period. The output stays at 49.7% or more in every phase run, because the buffer squares the clock from the `ck_p` and `ck_n` crossing, which a common kick on the ring does not move.

The lag costs phase. A step leaves the output edges 10 to 15 ps later than the period alone would, at tt and ff, which the loop then removes.

The tuning curves of the three runs are in `dco_tuning.png`. The bench writes each run's table as `dco_table_<corner>.csv` in its folder and returns it with the figures.

The frequency depends on `ibias` through the starving footer. At tt, band 178 and fine 32, 16, 20 and 24 uA gave 3.894, 4.009 and 4.082 GHz, which is 23.6 MHz per uA at the nominal current, or 0.12 of the relative change in current.

### Bench cost

Nearly all of the bench's CPU goes into device evaluation: a tuning point spends 92% of its time loading the matrix, about 2.2 ms an iteration for the 292 devices of the deck, at 3.8 iterations a time point. The operating point and the netlist take under 0.1 s of a 3 to 5 s run, so a run costs what it simulates. At tt the old run length of 9.4 periods gave 470 to 520 time points a run, of which 350 fall in the two skipped and five measured cycles.

| part of the bench at tt | runs | time points, before | time points, after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| tail settling, band 128 | 1 | 1,140 | 1,140 | 11 | 9 |
| tuning points, anchors and window | 168 | 87,745 | 72,975 | 746 | 614 |
| single-unit points, band 178 | 9 | 13,842 | 11,673 | 117 | 79 |
| band steps, 127 and 95 | 2 | 8,684 | 8,684 | 62 | 72 |
| whole part | 180 | 111,411 | 94,472 | 937 | 774 |

Runs `blocks` at tt before and after the change, on a host shared with other simulations, more heavily in the later run (a load of 16 to 17 on eight cores). Every DCO figure of the two runs is the same to the last printed digit. The CPU times move with the host's load as well: the band steps ran the same 8,684 points in 16% more CPU. At ff the part took 1,062 s before and 956 s after, again with every figure the same (`blocks` at ff, same host).

On the bias block the settling run replaces the tail settling, and the window points run shorter. The table gives each part's runs, time points and CPU in runs `blocks_tt`, `blocks_ss` and `blocks_ff` (one ngspice run at a time in the first two, two in the third), on a host that ran six to eight other simulations at the same time. The bias block adds 17 devices to the 292 of a tuning deck.

| part of the blocks bench | runs | `blocks_tt` points | CPU (s) | `blocks_ss` points | CPU (s) | `blocks_ff` points | CPU (s) |
|---|---|---|---|---|---|---|---|
| DCO, bias settling, band 128 | 1 | 3,065 | 37 | 2,720 | 32 | 3,192 | 34 |
| DCO, anchors, range ends and window | 168, 156, 166 | 46,563 | 462 | 39,908 | 373 | 54,148 | 612 |
| DCO, single-unit points | 9 | 11,673 | 115 | 11,673 | 92 | 11,673 | 123 |
| DCO, band steps, 127 and 95 | 2, 2, 3 | 8,732 | 94 | 10,784 | 120 | 7,676 | 90 |
| TDC (its own part, unchanged) | 1, 1, 2 | 27,280 | 509 | 29,680 | 537 | 74,824 | 1,141 |
| divider, lock and sweep | 2 | 50,122 | 135 | 56,005 | 159 | 46,761 | 163 |
| output gate, main and power-up | 2 | 64,252 | 81 | 64,250 | 86 | 64,252 | 107 |
| bias | 1 | 22,024 | 10 | 22,024 | 8 | 22,024 | 9 |
| whole bench | | | 1,441 | | 1,407 | | 2,279 |

Against the last runs on the ideal 20 uA at tt (DCO 774 s, TDC 427 s, divider 218 s, output gate 99 s, bias 42 s, 26 minutes), the tuning points took 46,563 time points against 72,975, the divider sweep 17,664 against 30,283, the gate's power-up run 12,499 against 17,739 and the bias run 22,024 against 102,018. The TDC ran the same deck in 509 s against 427 s, so the host ran about 1.2 times slower than in those runs, and at that host's speed the bench would take about 20 minutes at tt. It does not reach 15 minutes. The TDC part alone takes 8 to 9 minutes at tt and ss and 19 at ff, and the 150 window points that the overlap row reads still cost 6 to 10 minutes at three measured cycles. At ff the band step from 95 lost its operating point once and ran again on nodesets (see the failure notes), which the three band-step runs there include.

We also tried both fine ends of a band in one run, with all 64 fine pins stepped from 0 to 1 through 2 kOhm after the fine-0 cycles. At tt in band 178, with one settling cycle after the step and five measured, the run took 737 time points against 790 for the two short runs, a saving of 7%. The fine-63 frequency came out 0.30 MHz higher (4.02829 against 4.02799 GHz), half a fine LSB and 0.8% of the band's fine range, and 0.32 MHz with three settling cycles. That point then starts from a ring that has run for eight periods and not from the held start that every other point shares, so the fine range and the overlap would move by that much for a 7% gain, and we kept separate runs.

### Reversed fine bank

The bench measures a DCO whose fine code works the wrong way through to the end. A band's range runs from the lower to the higher of its two fine ends, so the overlap, fine range and window figures keep their meaning, and `dco_fine_sign` is +1 when every band runs faster at fine 63 and -1 when every one runs slower (a mix stops the bench). When band 255 shows the reversed sign, band 0 is also run at fine 63. The bench reports the slowest band 0 point and the fastest band 255 point (`dco_band0_slowest_ghz`, `dco_band255_fastest_ghz`), which the logic's plant is fitted to, and with a reversed bank the cold starts run the plant with `fine_sign` = -1.

The planted fault `tests/faults/fine_polarity.patch` puts an inverter (`div_inv2`) between every fine pin and its varactor line in `spice/dco.sp`, as if the fine lines had been buffered like the band lines but through a single stage. It is listed as a fault of the sign-off configuration, caught by the row `cold_start`. On a patched copy at tt (run `fault_tt`, the blocks bench on the bias block with one ngspice run at a time) the bench ran to its end and printed every figure. `dco_fine_sign` was -1, band 0 ran slowest at 2.184 GHz and band 255 fastest at 6.205 GHz. The cold starts at N = 12 and 16 never locked, the measured gain product was 0, and `cold_start_us` read 10.2 against 10. The bench took 2,092 s of CPU there, 1,446 s of it in the DCO part, whose 64 inverters add 128 devices to every run, and 44 minutes of wall time on a host running six to eight other simulations. The earlier run on the ideal 20 uA, before the window points were shortened, took 2,349 s.

## Known weaknesses

- The largest band step at ff is 0.916%, above the planned 0.78%. At ff the top of the range rises by about a third while the bottom barely moves, so the top steps grow. The fine range still covers 1.60 steps in every band there, since the ratio of fine range to band step follows the fin counts. The smallest steps, at band 0, are 0.236% at tt and ss, below the planned 0.26%, which only adds overlap.
- The top of the range reaches 8.236 GHz at ff, and the divider must count at 1.1 times the DCO's highest frequency at the same corner.
- Bias noise reaches the frequency with the gain above, and it has no filter inside the DCO. A 10 pF capacitor on `ibias` would put a pole near 2.7 MHz, but with it the bias node settles with a time constant near 60 ns and the frequency moved by 0.3%, so it was left out.
- The band lines are held by their drivers from vdd and vss, so supply noise on a line moves the varactors. Supply sensitivity and phase noise were not measured by this bench.
- Every transistor deck that holds the DCO needs the nodesets and the tail start described under failures (DCO start-up in the bench). Without them the first 3 ns run up to 0.8% fast.
- At ff the ring's own `ck_p` low half at band 127 is 47.6% of the period, so the band step leaves only 0.4% above the 47% budget in the bench (47.1% on 95 to 96) and falls to 46.8% in a narrow phase window. That margin belongs to the ring's duty, and the output, which the sampler sees, stays at 49.7% or more.
- The rise lag of 40 to 50 ps is more than the kick needs and delays the output by 10 to 15 ps at every band step. A weaker skew (20 p fins in stage 2) left a 45.9% half cycle at ff, and values between were not run.
- Mismatch was not run. The closest margins are the fine range at ff (1.56 band steps with doubled wire loads, against 1.5) and the duty at ff (52.0% against 53%).
