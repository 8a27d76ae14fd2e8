# Divider

The divider closes the loop. It counts N = 2P + S cycles of the DCO's `ck_p` node and gives one `fb` edge per period to the TDC, and it decodes `clk_dig`, the clock of the logic and the TDC clear, from its own counter state. It is a pulse-swallow design: a TSPC 2/3 prescaler, a program counter of P = 6 to 8 and a swallow count S of 0 or 1. Every figure below comes from the schematic (xschem leaves under the hand-written `spice/divider.sp`) with 110 devices, against a budget of 150.

## Ports

| port | direction | function |
|---|---|---|
| `clk` | in | DCO `ck_p` ring node, loaded by one 2-fin inverter |
| `p_sel0`, `p_sel1` | in | program count, P = 6 + p_sel |
| `s` | in | swallow count S |
| `fb` | out | rising edge every N cycles of `clk`, drives the TDC flag (1 fF and 2 fins) |
| `clk_dig` | out | one pulse per `fb` period for the logic and the TDC clear (10 fF) |
| `vdd`, `vss` | supply | 0.7 V |

| p_sel1 | p_sel0 | s | P | S | N | lock GHz |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 6 | 0 | 12 | 3.00 |
| 0 | 0 | 1 | 6 | 1 | 13 | 3.25 |
| 0 | 1 | 0 | 7 | 0 | 14 | 3.50 |
| 0 | 1 | 1 | 7 | 1 | 15 | 3.75 |
| 1 | 0 | 0 | 8 | 0 | 16 | 4.00 |

The controls are static levels. A setting of p_sel = 3 also gives P = 8, and P = 8 with s = 1 gives N = 17, which is outside the frequency plan and has not been simulated.

## Design

Two inverters square the ring node. The prescaler is two TSPC flops clocked on every DCO cycle. The first stores q1 = NOR(q1, q2 mc) through a NAND merged into its input stage, and the second delays q1 by one cycle into q2. With mc low the pair divides by 2, and with mc high during the decision edge it holds q1 low for one more cycle and divides by 3.

We take the prescaler output from q2, never from q1. A TSPC output stage dips for a few picoseconds when its output should stay high across a clock edge, because the clocked pull-down conducts until the precharged internal node has discharged. The q1 flop does this at every swallow edge, while q2 is never high for two cycles in a row. The dip on q1 only reaches flop inputs during the clock's high phase, where it does no harm.

The program counter is a four-bit twisted-ring counter of TSPC flops, clocked on the rising edge of q2 through two inverters. The flops invert, so the stored bits alternate in polarity (cb0, c1, cb2, c3) and no inverter is needed between stages. The feedback gate computes

f = NOT(c2 a + c3 (p_sel0 + p_sel1) + cb0 (c1 + c2)),   a = NOT p_sel1

which takes its tap from c2 for P = 6, from c3 for P = 8 and from both for P = 7. The last term is zero on every legal state where f is high, so it leaves the legal sequences alone and only clears illegal states.

| state (c0 c1 c2 c3) | 0111 | 0011 | 0001 | 0000 | 1000 | 1100 | 1110 | 1111 |
|---|---|---|---|---|---|---|---|---|
| P = 8 | F | | | | C | | | |
| P = 7 | F | | | | C | | | skipped |
| P = 6 | F | | | skipped | C | | | skipped |

State F (c0 = 0, c1 = 1) starts the period. It is the swallow cycle when s is high, so the prescaler's /3 cycle comes first, and it raises `fb`. State C (c0 = 1, c1 = 0) raises `clk_dig`. C lies three states after F for P = 6 and four for P = 7 and 8, which puts `clk_dig` at or just after half the period for every N. Both outputs are gated with the low phase of q2, so each is high for one DCO cycle of its state (two for `fb` in the swallow cycle). The counter only moves just after q2 rises, so any decode hazard is hidden by the gate.

- `fb` is a NAND3 of cb0, c1 and q2b followed by a 4-fin inverter.
- `clk_dig` is a NOR3 of cb0, c1 and q2 followed by a 4-fin and an 8-fin inverter. Its path is about 10 ps slower than that of `fb`, which keeps its rise after the half period at N = 12 and 16.
- mc is not a separate net. A NAND4 of q2, s, cb0 and c1 drives the prescaler's merged input directly, and it must settle within one DCO cycle of the q2 edge. This is the critical path at the top frequency.

## Timing at lock

Measured at tt, each N at N times 250 MHz, with times from the `fb` rising edge (run `divider_lock`, tt, schematic).

| N | fb high (ps) | clk_dig rise (DCO cycles) | clk_dig rise (ns) | share of period | clk_dig fall (ns) | clear margin (ns) |
|---|---|---|---|---|---|---|
| 12 | 336 | 6 | 2.011 | 50.3% | 2.343 | 1.657 |
| 13 | 617 | 7 | 2.164 | 54.1% | 2.471 | 1.529 |
| 14 | 288 | 8 | 2.296 | 57.4% | 2.581 | 1.419 |
| 15 | 535 | 9 | 2.410 | 60.3% | 2.676 | 1.324 |
| 16 | 253 | 8 | 2.011 | 50.3% | 2.260 | 1.740 |

The `fb` edge rises in 8 ps (20 to 80%) into its load and the `clk_dig` edge in 20 ps into 10 fF.

## Start-up

There is no reset. The prescaler leaves any of its four states within two DCO cycles. For the counter we enumerated all 16 states for each P: with the clearing term in the feedback every state joins the legal sequence within three counter clocks, so the first `fb` period after power-up can be wrong but the second is right. The dynamic nodes are rewritten every cycle and hold no state of their own. The benches start from an empty circuit with the supplies ramped from zero, and a change of p_sel or s gives at most one wrong period.

## Bench

`benches/blocks/divider.py` runs the deck `benches/decks/divider.sp` twice. The clock comes from a trapezoid source through two 2-fin kit inverters, the controls through 2 kOhm with 20 ps edges, and the outputs carry their loads (`fb` 1 fF and a 2-fin inverter, `clk_dig` 10 fF).

- The lock run steps through N = 12 to 16, each at N times 250 MHz for three `fb` periods. The first period after each change is discarded. Power is the average supply current over the last two periods of N = 16 at 4 GHz.
- The sweep run repeats every N at the corner's target frequency, 1.1 times the top DCO frequency (6.3 GHz at tt, 4.5 GHz at ss and 9.0 GHz at ff alone, and 1.1 times the DCO part's own figure within the blocks bench). It ran at 1.5 times the target as well until the blocks bench had to shed CPU; the limit sweeps below show the margin above the target.

A count error is an `fb` period whose number of `clk` rising edges differs from N, or a period that did not come. `divider_count_errors` covers the lock run and the target frequency, and `divider_fmax_ghz` is the highest sweep frequency at which every N counts right, with every lower sweep frequency also right, which is now the target itself or 0. The step is limited to 2 ps (see the failure note on the time step), and this sets the CPU time.

## Results

All figures are from the schematic. The bench rows are `benches/blocks/divider.py` at the named corner, with the standard wire load of 0.15 fF unless stated. Each row's count errors cover the lock run and all N at the target frequency.

| run | corner | count errors | divider_fmax_ghz | clk_dig rise, worst | clear margin, worst | power at 4 GHz | bench CPU |
|---|---|---|---|---|---|---|---|
| bench | tt, 0.70 V, 25 C | 0 | 9.45 (top of sweep) | 50.26% (N = 12, 16) | 1.324 ns (N = 15) | 0.020 mW | 140 s |
| bench | ss, 0.665 V, 125 C | 0 | 6.75 (top of sweep) | 50.41% (N = 12, 16) | 1.320 ns (N = 15) | 0.017 mW | 195 s |
| bench | ff, 0.735 V, -40 C | 0 | 13.5 (top of sweep) | 50.18% (N = 12, 16) | 1.327 ns (N = 15) | 0.024 mW | 160 s |
| bench, doubled wire load | tt | 0 | 9.45 (top of sweep) | 50.28% | 1.323 ns | 0.025 mW | 188 s |
| bench, target 4.5 GHz, sweep to 1.25 times | ss models, 0.665 V, -40 C | 0 | 5.62 (top of sweep) | 50.32% | 1.322 ns | 0.016 mW | 206 s |
| bench, target 6.3 GHz, sweep to 1.25 times | ff models, 0.665 V, 125 C | 0 | 7.88 (top of sweep) | 50.24% | 1.325 ns | 0.020 mW | 166 s |

Within the blocks bench the lock run starts at once and the sweep as soon as the DCO part has measured its top frequency, beside the other parts. Both runs are as before, 32,458 and 30,283 time points at tt, and took 88 and 86 s of CPU in run `blocks` at tt before the bench ran its parts side by side and 80 and 139 s after it, on a host more heavily loaded in the later run. Every divider figure was the same in both runs. With the sweep at the target alone, run `blocks_tt` took 32,458 and 17,664 time points, 91 and 44 s of CPU, and run `blocks_ss` 32,458 and 23,547 time points, 90 and 69 s, with no count error at 6.82 GHz at tt and 4.97 GHz at ss.

The specification's limits for the block are a right count up to 1.1 times the DCO's top frequency at the same corner, 2.5 mW and 150 devices. The `clk_dig` rise must come at or after half the period (2.0 ns) and its fall at least 1.2 ns before the next `fb`. Every row meets them. The two crossing rows (slow and cold, fast and hot at low supply) were run once outside CI with a hand-made header and the older sweep of 1 and 1.25 times the target.

We also ran two kinds of run beyond the bench, every N with one settling and one counted period at each frequency:

| run | corner | frequencies (GHz) | result |
|---|---|---|---|
| `divider.py --low` | ss | 1.2 (0.9 times the DCO bottom) | 0 count errors, 173 s CPU |
| limit sweep | tt | 9.5, 11.0, 12.5, 14.5, 16.5, 19.0 | right up to 16.5, N = 13 and 15 count 12 and 14 at 19.0 |
| limit sweep | ss | 7.0, 8.5, 10.0, 11.5, 13.5, 15.5 | right up to 11.5, N = 13 and 15 count 12 and 14 at 13.5 and 15.5 |
| limit sweep | ff | 14, 18, 22, 26 | right up to 22, N = 13 and 15 miss the swallow at 26 |

These runs keep the 2 ps step, which is about 22 steps a cycle at 22 GHz. Above the limit the swallow is lost first, which is the mc path from the q2 edge through the counter to the prescaler input within one DCO cycle.

## Known weaknesses

- `clk_dig` is high for one DCO cycle: 250 to 335 ps at lock and about 120 ps with the DCO at the top of its ff range during band search. The logic's flops and the TDC clear must accept a pulse that short.
- At N = 12 and 16 `clk_dig` rises only 7 to 16 ps after the half period (50.2 to 50.4%). This rests on the `clk_dig` path being two gates slower than the `fb` path. No mismatch run was made.
- The flops are dynamic. Leakage is worst at ss and 125 C with the DCO at its bottom band, which the low-frequency run covers at 1.2 GHz. Lower input frequencies were not simulated.
- The nets between cells carry two wire loads, one in the driving cell and one in `spice/divider.sp`, so the wire load is pessimistic.
- Self-start is shown by enumerating the 16 counter states for each P and, in simulation, only from the empty power-up state of every bench run.
- The bench runs each N at its own lock frequency and all N at the target frequency and above, but not every N at both 3.0 and 4.0 GHz, to stay within its CPU time.
- N = 17 (p_sel = 2 with s high) and p_sel = 3 were not simulated.
- Under sign-off the netlist holds only the cells listed in the configuration's library, so the `div_` leaves must be listed there for this bench to run.
