# Output gate and buffer

The output gate and buffer squares the DCO clock, gates it with an asynchronous enable without ever cutting a pulse short, and drives the 40 fF sampler. Every figure below comes from the schematic (xschem leaves `outbuf_squarer`, `outbuf_sync`, `outbuf_master`, `outbuf_latch` and `outbuf_driver` under the hand-written `spice/outbuf.sp`), with 57 transistors against a budget of 60 (`outbuf_devices`).

## Ports

| port | direction | function |
|---|---|---|
| `ck_p`, `ck_n` | in | opposite nodes of the DCO ring, each loaded by one nmos and one pmos fin |
| `en` | in | asynchronous enable, high passes the clock |
| `clr` | in | asynchronous power-on clear, high closes the gate |
| `out` | out | squared, gated clock into 40 fF |
| `vdd`, `vss` | supply | 0.7 V |

## Design

`en` is sampled twice on the falling edge of `ck_p`, first by a static flop whose master regenerates, then by a latch open while `ck` is high whose slave is the gate latch. `gate` therefore changes only while `ck` is low, and the first sample has a whole period to resolve before the second takes it.

- **Squarer.** Each ring node drives a 1-fin inverter, and the two inverter outputs are tied by a cross-coupled pair of 40 nm inverters. The pair makes both outputs switch together when the two inputs cross, so the squared clock follows the `ck_p`/`ck_n` crossing and not the threshold of either inverter. Two 2-fin inverters restore the edges as `ck` (in phase with `ck_p`) and `ckb`, and their equal sizes keep the two cross-coupled nodes equally loaded.
- **First sample (`outbuf_sync`, 17 devices).** A master-slave flop. The master is open while `ck` is high and takes `en` on the gates of a clocked inverter (6 fins p, 4 fins n), so the logic drives only gate capacitance. The clock devices of that inverter sit at the rails, so an `en` edge moves the master node `m` and not `ck` or `ckb`. While `ck` is low, `m` and `mb` form a cross-coupled pair: a NOR of `m` and `clr` (4-fin pull-up, 2-fin pull-down) drives `mb`, and a keeper of 2-fin 40 nm devices drives `m`. Both are slvt, which keeps the loop gain up near mid-rail, where a flop that sampled an edge sits. The slave is a 1-fin transmission gate open while `ck` is low, an inverter and a keeper, and its output `sample1b` is inverted.
- **Second sample (`outbuf_master`, 8 devices).** A 1-fin transmission gate open while `ck` is high, a NOR of its node and `clr`, and a keeper. With the gate latch as its slave it is the second flop, on the same falling edge as the first. It replaces the TSPC flop of the earlier gate, which was dynamic and could not regenerate a late input, and it is 5 devices smaller, which pays for the first flop. Since its output is ready before `ck` falls, the second flop's clock-to-output delay no longer sits in the low phase of `ck`.
- **Gate latch (`outbuf_latch`, 10 devices).** A clocked inverter, open while `ck` is low, writes `qb`, and a NOR of `qb` and `clr` gives `gate`. A keeper on `qb` holds it while `ck` is high and regenerates a level that was left between the rails. The clocked pull-up has 2 fins, so `qb` still writes over the keeper at ss with doubled wire loads.
- **Driver.** A NAND of `ck` and `gate`, with `ck` on the transistor next to the output, followed by three inverters of 3/4, 8/10 and 32/44 fins (n/p). The pmos to nmos ratios set the duty at the output.

Every keeper in the gate is a 1-fin sram device of 60 nm. In this kit a longer channel weakens a device much less than it loads its gate (a 1-fin lvt nmos of 150 nm keeps a third of its 20 nm current), and the sram device is the weakest at a short length.

The last two driver stages are sized for sharp edges, not for power, because a threshold offset there moves the duty in proportion to the edge times. We shifted each device alone by 15 mV at ss and measured the duty on the earlier gate. The squarer's input inverters moved it by 0.3 to 0.6% each, and the output inverter moved it by 0.55% at 16/20 fins and by 0.32% at 32/44 fins. The flops and the latch did not move it at all.

On enable the output starts with the first rising edge of `ck` after `gate` rises, and on disable the last pulse is complete because `gate` falls while `ck` is already low. At ss with doubled wire loads `gate` changes 39 to 44 ps after `ck` falls and 82 to 86 ps before `ck` rises, and at ff 17 to 22 ps after it falls. The delay from the source edge behind a rising `ck_p` to `out` rising, which includes the bench's stand-in inverter, is 66 ps at ff to 116 ps at ss, and 127 ps at ss with doubled wire loads.

## Clear

`clr` holds every stage low without a fight, whatever the clock does. The NOR gates force `mb`, `sample2` and `gate`, and one nmos pulls the first flop's slave node low against its keeper, which leaves `sample1b` high, the cleared value of the inverted output. Each device that `clr` drives fights only a keeper or a node that is already at its cleared value.

The first flop's master is cleared in every phase in which it holds, so after `clr` falls the first sample changes only at a falling edge of `ck_p`, even when `en` is already high. Every storage node has a keeper, so the gate keeps its state with the clock stopped. The stops of 1 us that were simulated on the earlier, dynamic gate were not repeated.

## Bench

The bench is `benches/blocks/outbuf.py`. Its ring nodes are driven by 1-fin inverters loaded with 2 fF, each fed from a PWL source with 20 ps edges through 2 kOhm, which gives ring-like 10 to 90% edges of 29 to 74 ps over the corners (49 ps rising and 38 ps falling at tt). `en` and `clr` come through 2 kOhm with 20 ps edges. The main run enables the gate at 4 GHz and holds it for 30 cycles, toggles `en` sixteen times with each edge one sixteenth of a period later in the clock cycle than the one before, jumps the clock to 3 GHz for 30 cycles and back to 4 GHz. Duty is measured over about 20 steady cycles at each frequency. Every high and low pulse at `out` is compared with twice the source half cycle that produced it, so a clean frequency jump scores 50%. Power is the mean supply current of the block at 4 GHz into 40 fF.

The power-up run starts from zero with every storage node at its open state and `clr` high, while `ck_p` is held high for 2 ns. The clock then starts at 4 GHz, `clr` falls 2.1 ns later, and `en` stays low until 7 ns. The run ends 40 clock periods after the clock starts, about 5 ns after `en` rises. Every rising crossing of `vdd`/2 before `en` rises counts as a pulse, and the run fails unless at least 10 pulses come after `en` rises.

### Bisection onto the first flop's decision

A sweep of `en` in sixteenths of a period cannot land on the first flop's decision, so the bench bisects one rising and one falling `en` edge onto it. Each trial is a deck of 2.0 ns from zero at 4 GHz (trap, 1 ps), with `clr` falling at 0.3 ns. The `en` edge lies in a bracket from 0.3 periods before to 0.45 periods after the source edge behind the falling `ck_p` at 1.0 ns. For the falling edge `en` is high from the start, so the gate is open before it. A trial is judged by the output pulse whose source edge comes 1.5 periods after that clock edge: an `en` rise taken at the edge passes it, and an `en` fall taken there stops it. Both ends of the bracket are tried first, and the bracket is then halved 26 times, from 187.5 ps to 2.8 as.

For each edge the bench prints the shortest output pulse over its 28 trials, as the main run measures it (`outbuf_bisect_rise_min_pulse_pct`, `outbuf_bisect_fall_min_pulse_pct`), and the first flop's resolve time in the trial nearest the decision that the edge made: from `ckb` rising through `vdd`/2 to `sample1b` crossing it (`outbuf_bisect_rise_resolve_ps`, `outbuf_bisect_fall_resolve_ps`). It also prints where the decision lies after the source edge (`outbuf_bisect_rise_point_ps`, `outbuf_bisect_fall_point_ps`) and the last bracket. Every trial goes to `outbuf_bisect_rise.csv` and `outbuf_bisect_fall.csv` in the bench's folder. Inside the blocks bench the two bisections run beside the main and power-up runs through the bench's runner, one ngspice thread a run.

## Results

The figures below come from `outbuf.measure` run alone at each point, outside the blocks bench, one ngspice run at a time (runs `outbuf_tt` to `outbuf_ff_2x`, with doubled wire loads at cwire 0.3 fF).

| run | `outbuf_duty_3g_pct` | `outbuf_duty_4g_pct` | `outbuf_min_pulse_pct` | `outbuf_power_mw` | `outbuf_powerup_pulses` | peak before enable (V) | CPU main + power-up (s) |
|---|---|---|---|---|---|---|---|
| outbuf tt | 50.07 | 50.09 | 49.81 | 0.106 | 0 | 0.064 | 51.9 + 12.9 |
| outbuf ss | 49.84 | 49.75 | 49.64 | 0.093 | 0 | 0.066 | 54.9 + 14.0 |
| outbuf ff | 50.15 | 50.20 | 49.72 | 0.120 | 0 | 0.066 | 55.6 + 14.1 |
| outbuf tt, cwire 0.3 fF | 49.96 | 49.94 | 49.88 | 0.108 | 0 | 0.082 | 55.8 + 12.5 |
| outbuf ss, cwire 0.3 fF | 49.70 | 49.56 | 49.45 | 0.094 | 0 | 0.084 | 52.1 + 12.3 |
| outbuf ff, cwire 0.3 fF | 50.06 | 50.08 | 49.83 | 0.123 | 0 | 0.083 | 51.0 + 11.8 |

The bench returns `outbuf_duty_pct` as the duty farthest from 50%, with the lowest and highest duty beside it. That figure is 50.09% at tt, 49.75% at ss and 50.20% at ff. The peak before enable is the small step at `out` when the run starts from zero. In the main run the first flop's change at each disable shortens one low pulse by about 0.2 ps at tt, which sets `outbuf_min_pulse_pct` there.

The bisections in the same runs:

| run | rise: decision after the edge (ps) | rise: resolve (ps) | rise: shortest pulse (%) | fall: decision (ps) | fall: resolve (ps) | fall: shortest pulse (%) | CPU of the 56 trials (s) |
|---|---|---|---|---|---|---|---|
| outbuf tt | 37.8 | 60.6 | 49.91 | 35.2 | 58.0 | 49.81 | 122.8 |
| outbuf ss | 54.5 | 85.7 | 49.75 | 49.4 | 85.0 | 49.63 | 141.0 |
| outbuf ff | 25.8 | 44.3 | 49.80 | 25.1 | 46.3 | 49.72 | 123.4 |
| outbuf tt, cwire 0.3 fF | 40.0 | 76.7 | 49.94 | 37.0 | 75.9 | 49.85 | 125.1 |
| outbuf ss, cwire 0.3 fF | 58.1 | 113.6 | 49.56 | 51.9 | 112.2 | 49.44 | 127.6 |
| outbuf ff, cwire 0.3 fF | 27.2 | 54.3 | 49.92 | 26.4 | 54.7 | 49.83 | 130.4 |

Every bisected edge leaves the shortest pulse within 0.6 points of 50%, against the specification's 45%. The first flop resolves within 114 ps at the worst point, ss with doubled wire loads, which is 45% of a period at 4 GHz, while the second sample waits a whole period. Near the decision the resolve time grows by the flop's time constant for every factor of e closer, and a fit over the trials within 0.5 ps of it gives 3.2 to 3.3 ps at tt, 4.8 to 4.9 ps at ss, 2.3 to 2.4 ps at ff and 6.1 to 6.2 ps at ss with doubled wire loads. Far from the decision the flop takes 12 to 28 ps. A trial costs 2.2 to 2.5 s of one core, so the 56 trials of a point add 123 to 141 s to the part's 63 to 70 s.

The same bisection, with the same bracket and 26 halvings, was run at tt on the earlier gate, whose first flop was a TSPC flop and whose latch had no keeper. Its rising edge left a shortest pulse of 10.2% and its falling edge 5.2%, with the decisions 56.4 and 39.8 ps after the source edge (135 s for the 56 trials).

### Runs of the earlier gate

These runs were made on the earlier gate with TSPC flops and were not repeated with the present one.

| case | duty 3 GHz (%) | duty 4 GHz (%) | shortest pulse (%) | power (mW) | power-up pulses |
|---|---|---|---|---|---|
| SS, -40 C, 0.665 V | 50.01 | 50.01 | 49.96 | 0.092 | 0 |
| FF, 125 C, 0.665 V | 49.98 | 49.97 | 49.97 | 0.099 | 0 |

| case | result |
|---|---|
| tt, 4 GHz, both ring nodes at 45.6% duty (`ck_n` half a period after `ck_p`) | `out` duty 49.66% |
| ff, 6 GHz | `out` duty 50.14% |
| ss, 4.5 GHz | `out` duty 49.73% |
| tt, ten seeds of 15 mV sigma threshold offset on every device, main run | duty 49.20 to 52.07% at 4 GHz, shortest pulse 47.92% |
| ss, the same ten seeds | duty 48.52 to 52.76% at 4 GHz, shortest pulse 47.08% |
| tt, latch clocked on the wrong phase (transparent while `ck` is high) | shortest pulse 3.0% |

The last row shows that the main run sees a gate whose latch is open in the high phase.

## Gate bench

The gate bench (`python3 benches/characterise.py gate`, module `benches/blocks/gate.py`, deck `benches/decks/gate.sp`) runs the gate and buffer behind the DCO and bias block as transistors, with the divider's input inverter on `ck_p` and 40 fF on `out`. Every kit device of the leaf cells gets its own threshold offset (`delvtrand`, Gaussian, 15 mV sigma), and the bench runs ten fixed seeds (1 to 10). It prints the sigma, the seed count and the number of devices that carry an offset (319).

Each seed makes one run at a 1 ps step, started from the bias levels of a settling run at nominal and the ring held with one edge pending, as in the DCO bench's band step:

- `clr` falls at 0.3 ns with `en` low, so the gate starts closed.
- `en` rises, then the band steps by one code at a binary carry with the gate open (127 to 128 at tt and ss, 95 to 96 at ff), then the code falls back to the lower band with the fine code at 20 in place of 32, as the hold fallback does.
- `en` falls. At ff it rises once more and falls again for a reset while running. The logic drops `en` on a reset and raises `clr` at power-on only, so `clr` stays low.

The enable and disable phases are swept across the seeds in tenths of a period, each seed at its own phase. The run fails if an enable passes no pulse within three periods or a disable leaves pulses two periods later. Every high and low pulse at `out` is compared with twice the ring's own half cycle that made it.

Each seed then bisects a rising and a falling `en` edge onto the first flop's decision with the buffer bench's stand-in ring nodes and the same offsets, 12 halvings from the 187.5 ps bracket (46 fs). The figure `gate.min_pulse_pct` is the shortest pulse over all runs and trials. Every seed's figures go to `gate_seeds.csv` in the bench's folder.

| corner | `min_pulse_pct` | DCO runs, shortest (%) | bisections, shortest (%) | resolve at the last bracket (ps) | CPU (s) | wall time, one run at a time |
|---|---|---|---|---|---|---|
| tt | 46.88 | 46.88 | 47.99 | 22.6 to 35.7 | 686 | 12 min 20 s |
| ss | 46.43 | 46.43 | 47.01 | 33.4 to 52.1 | 726 | 13 min 1 s |
| ff | 45.06 | 45.06 | 48.44 | 17.4 to 27.5 | 781 | 13 min 4 s |

These come from the schematic, runs `gate_tt`, `gate_ss` and `gate_ff` of the bench as committed, each at nominal wire loads with one ngspice run at a time beside other work on the host. The shortest pulse comes from the DCO runs at every corner. It is the ring's own half cycle under mismatch, since the squarer follows the `ck_p` and `ck_n` crossing and a 15 mV offset moves that crossing. The resolve times are shorter than in the 26-halving runs above, because 12 halvings stop 46 fs from the decision.

The patch `tests/faults/gate_latch.patch` clocks the gate latch on the wrong phase, so it is transparent while `ck` is high. Sign-off netlists the patched latch again in its copy before the bench runs. On a patched copy at tt (run `fault_tt`, 605 s of one core) the bench gives `min_pulse_pct` = 15.29%, against 46.88% on the clean copy in the run beside it (`gate_tt`, 610 s), so `runt` fails. The DCO runs leave the short pulses, and the bisections still close on the first flop's decision, since each trial is judged by the flop's own output (`flop_took`) and not by the pulse behind the gate latch.

## Known weaknesses

- The DCO runs start the bias block from the levels of one settling run without offsets, so a ring whose devices carry offsets is still settling during the run. At ff seed 10 its period grew from 353 to 757 ps over the run, and seed 7 also slowed, and these two seeds give the shortest pulses at ff (45.06% and 46.68%). Half cycles that change by 10% a cycle make the figure uncertain, so the runt row is not counted as met. The fix is a settling run for every seed before its DCO run, about 14 s of one core each.
- The gate bench takes 11 to 13 minutes of one core a corner against 10, most of it in the bisections (about 45 s a seed). No doubled-wire-load run of the gate bench was made.
- The reset while running at ff is made at band 95 with the lower fine code, not at a band for N = 12, and the logic's own reset of the codes is not applied with it.
- The enable at the bisected decision is made with the stand-in ring nodes, not with the DCO.
- The runs at the crossings of the corners and the clock stops were made on the earlier gate only.
- The squared clock still depends slightly on the ring nodes' own duty (0.4% between 48.6% and 45.6% input duty at tt, on the earlier gate).
- The first flop's input clocked inverter puts 10 fins of gate on `en` and 10 on the clocks, far more than the TSPC flop it replaces. The first flop's change at a disable still shortens one output pulse by about 0.2 ps at tt.
