# Output gate and buffer

The output gate and buffer squares the DCO clock, gates it with an asynchronous enable without ever cutting a pulse short, and drives the 40 fF sampler. Every figure below comes from the schematic (xschem leaves `outbuf_squarer`, `outbuf_flop`, `outbuf_latch` and `outbuf_driver` under the hand-written `spice/outbuf.sp`), with 57 transistors against a budget of 60.

## Ports

| port | direction | function |
|---|---|---|
| `ck_p`, `ck_n` | in | opposite nodes of the DCO ring, each loaded by one nmos and one pmos fin |
| `en` | in | asynchronous enable, high passes the clock |
| `clr` | in | asynchronous power-on clear, high closes the gate |
| `out` | out | squared, gated clock into 40 fF |
| `vdd`, `vss` | supply | 0.7 V |

## Design

- **Squarer.** Each ring node drives a 1-fin inverter, and the two inverter outputs are tied by a cross-coupled pair of 40 nm inverters. The pair makes both outputs switch together when the two inputs cross, so the squared clock follows the `ck_p`/`ck_n` crossing and not the threshold of either inverter. Two 2-fin inverters restore the edges as `ck` (in phase with `ck_p`) and `ckb`, and their equal sizes keep the two cross-coupled nodes equally loaded.
- **Enable sampling.** Two TSPC flops clocked by `ckb` sample `en` on the falling edge of `ck_p`. The second flop resolves a metastable first stage. Each flop is 13 transistors including its output inverter.
- **Gate.** A clocked-inverter latch, transparent while `ck` is low, passes the second flop's output as `gate`. `gate` can therefore only change while `ck` is low, and a late flop output waits for the next low phase instead of reaching the AND while `ck` is high.
- **Driver.** A NAND of `ck` and `gate`, with `ck` on the transistor next to the output, followed by three inverters of 3/4, 8/10 and 32/44 fins (n/p). The pmos to nmos ratios set the duty at the output.

The last two stages are sized for sharp edges, not for power, because a threshold offset there moves the duty in proportion to the edge times. We shifted each device alone by 15 mV at ss and measured the duty. The squarer's input inverters moved it by 0.3 to 0.6% each, and the output inverter moved it by 0.55% at 16/20 fins and by 0.32% at 32/44 fins. The flops and the latch do not move it at all.

On enable the output starts with the first rising edge of `ck` after `gate` rises, and on disable the last pulse is complete because `gate` falls while `ck` is already low. The delay from the source edge behind a rising `ck_p` to `out` rising, which includes the bench's stand-in inverter, is 64 to 113 ps over the corners.

## Clear

`clr` cuts the precharge of each flop's second stage and pulls that node low, which holds the flop output low without a fight, whatever the clock does. In the latch a pmos on the storage node, gated by the inverted clear, holds `gate` low. Since the flop in front of it is already cleared, the latch input is low and this pmos does not fight the clocked inverter either.

The flops and the latch are dynamic, so `clr` should stay high until `ck_p` has run for a few cycles with `en` low, which writes every storage node once. We simulated one stop of the clock with `clr` and `en` low, at ss (125 C) for 1 us, once with `ck_p` held high and once held low. No pulse reached `out` when the clock restarted, and with `ck_p` high the latch storage node and the second flop's inverted output had fallen by only 4 mV and 29 mV. Longer stops were not simulated.

## Results

The bench is `benches/blocks/outbuf.py`. Its ring nodes are driven by 1-fin inverters loaded with 2 fF, each fed from a PWL source with 20 ps edges through 2 kOhm, which gives ring-like 10 to 90% edges of 29 to 74 ps over the corners (49 ps rising and 38 ps falling at tt). `en` and `clr` come through 2 kOhm with 20 ps edges. The main run enables the gate at 4 GHz and holds it for 30 cycles, toggles `en` sixteen times with each edge one sixteenth of a period later in the clock cycle than the one before, jumps the clock to 3 GHz for 30 cycles and back to 4 GHz. Duty is measured over about 20 steady cycles at each frequency. Every high and low pulse at `out` is compared with twice the source half cycle that produced it, so a clean frequency jump scores 50%. Power is the mean supply current of the block at 4 GHz into 40 fF.

The power-up run starts from zero with both flops and the latch holding 1 and `clr` high, while `ck_p` is held high for 2 ns. The clock then starts at 4 GHz, `clr` falls 2.1 ns later, and `en` stays low until 7 ns. The run ends 40 clock periods after the clock starts, about 5 ns after `en` rises. Every rising crossing of `vdd`/2 before `en` rises counts as a pulse, and the run fails unless at least 10 pulses come after `en` rises.

| run | `outbuf_duty_3g_pct` | `outbuf_duty_4g_pct` | `outbuf_min_pulse_pct` | `outbuf_power_mw` | `outbuf_powerup_pulses` | peak before enable (V) | CPU main + power-up (s) |
|---|---|---|---|---|---|---|---|
| outbuf tt | 50.03 | 50.04 | 49.95 | 0.105 | 0 | 0.071 | 50.1 + 14.5 |
| outbuf ss | 49.87 | 49.79 | 49.79 | 0.093 | 0 | 0.074 | 52.0 + 17.3 |
| outbuf ff | 50.07 | 50.09 | 49.90 | 0.120 | 0 | 0.073 | 42.1 + 16.5 |
| outbuf tt, cwire 0.3 fF | 49.92 | 49.89 | 49.89 | 0.107 | 0 | 0.090 | 45.3 + 16.9 |

The bench returns `outbuf_duty_pct` as the duty farthest from 50%, with the lowest and highest duty beside it. That figure is 50.04% at tt, 49.79% at ss and 50.09% at ff. The peak before enable is the small step at `out` when the run starts from zero. Within the blocks bench the two runs go beside the other parts and each other and are unchanged: 51,753 and 17,739 time points at tt, 65 and 25 s of CPU in run `blocks` at tt before the bench ran its parts side by side and 69 and 30 s after it on a more loaded host, with the same figures. The power-up run then lasted 60 clock periods, 10 ns past the enable. At 40 periods it took 12,499 time points and 16 s of CPU in run `blocks_tt` and 19 s in run `blocks_ss`, and `outbuf_powerup_pulses` stayed 0.

The same runs at the crossings, outside CI:

| case | duty 3 GHz (%) | duty 4 GHz (%) | shortest pulse (%) | power (mW) | power-up pulses |
|---|---|---|---|---|---|
| SS, -40 C, 0.665 V | 50.01 | 50.01 | 49.96 | 0.092 | 0 |
| FF, 125 C, 0.665 V | 49.98 | 49.97 | 49.97 | 0.099 | 0 |

Further single runs, outside the bench:

| case | result |
|---|---|
| tt, 4 GHz, both ring nodes at 45.6% duty (`ck_n` half a period after `ck_p`) | `out` duty 49.66% |
| ff, 6 GHz | `out` duty 50.14% |
| ss, 4.5 GHz | `out` duty 49.73% |
| tt, ten seeds of 15 mV sigma threshold offset on every device, main run | duty 49.20 to 52.07% at 4 GHz, shortest pulse 47.92% |
| ss, the same ten seeds | duty 48.52 to 52.76% at 4 GHz, shortest pulse 47.08% |
| tt, latch clocked on the wrong phase (transparent while `ck` is high) | shortest pulse 3.0% |

The last row shows that the main run sees a gate whose latch is open in the high phase.

## Known weaknesses

- The flops and the latch are dynamic. Clock stops of more than 1 us with `clr` low have not been simulated.
- The squared clock still depends slightly on the ring nodes' own duty (0.4% between 48.6% and 45.6% input duty at tt).
- A mismatch seed can move the duty by up to 2.8%, mostly through the squarer's input inverters, which leaves the shortest pulse about 2 points above the specification's 45%. We ran seeds at tt and ss outside the bench only. The gate bench with seeds at every corner, where this is judged, was not run.
