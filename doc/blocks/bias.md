# Bias

The bias is a beta-multiplier current reference that feeds the DCO. Two nmos_lvt devices of 40 nm length with a fin ratio of 2 to 32 carry equal currents, forced by a pmos mirror, and a 12.4 kOhm resistor (scaled by `rscale`) in the source of the wide device takes up their gate-source difference. Each core branch then runs at about 10 uA in moderate inversion. The output mirror is four 1-fin pmos units on the core's pmos diode, which give about 20 uA into `ibias`, where the DCO ends the line in a diode-connected nmos_lvt (40 nm, 2 fins, leaf `dco_bias`) that also drives the gate of its 1280-fin tail device. The current moves in steps of about 5 uA by adding or removing units in `spice/bias.sp`, and no other device needs to change.

Every figure below comes from the schematic (xschem leaves `bias_core` and `bias_mirror` under the hand-written `spice/bias.sp`), with 17 transistors and one resistor against a budget of 30 devices.

## Ports

| port | direction | function |
|---|---|---|
| `en` | in | high runs the reference, low turns every branch off |
| `ibias` | out | 17.3 to 20.3 uA sourced into the DCO's diode over the corners |
| `vdd`, `vss` | supply | 0.7 V |

## Operation

When `en` is low, a 1-fin pmos pulls the pmos gate line to `vdd` and a 1-fin nmos pulls the nmos gate line to `vss`, so the core, the start-up path and the output units all carry no current. When `en` rises, a NOR of the nmos gate line and the inverted enable turns on a 1-fin nmos that pushes current from the pmos gate line into the nmos gate line. The core regenerates from there, and once the nmos gate line passes the NOR threshold the start-up device turns off again. The NOR has a long, weak pmos stack, so its threshold stays well below the operating gate voltage at every corner, and in operation its output sits within a few millivolts of `vss`.

The wide fin ratio puts about 124 mV across the resistor, against 74 mV with a ratio of 4. The drain of the wide device follows `vdd`, and its drain-induced barrier lowering shifts that difference directly, so the larger difference cut the current's change over the supply range from 10% to 7% at tt.

## Results

The bench `benches/blocks/bias.py` raises `en` through 2 kOhm with a 20 ps edge, loads the output with the DCO's own termination (leaf `dco_bias`, its tail held at 65 mV), and runs for 200 ns after the edge. Settling is the time after the start of the enable edge from which the output stays within 1% of its final value, which is the mean of the last 50 ns. Power includes the current delivered to the load. All figures are schematic.

| run | corner | `bias_ua` | `bias_settle_ns` | `bias_power_mw` | off current (nA) | CPU (s) |
|---|---|---|---|---|---|---|
| `bias2_tt` | tt | 19.18 | 1.90 | 0.028 | 0.21 | 6.2 |
| `bias2_ss` | ss | 17.26 | 2.65 | 0.025 | 9.8 | 5.6 |
| `bias2_ff` | ff | 20.28 | 1.24 | 0.031 | 0.004 | 6.9 |
| `bias2_tt_wire2x` | tt, `cwire` 0.3 fF | 19.18 | 1.92 | 0.028 | 0.21 | 6.1 |

The 1,500 fins of the DCO's diode and tail gate slow the settling from about 0.25 ns into the former 4-fin test diode to 1.2 to 2.7 ns, all well inside the 2 us bias wait. The run was 1 us long before. In run `bias1_tt` (tt, the former 4-fin load, 1 us) the mean current over the 50 ns before 120, 220, 520 and 1,020 ns agreed to a part in 1e9, so 200 ns after the edge gives the same figures at a fifth of the time points.

Before the change of load, the bench gave the following figures into a 4-fin diode, 1 us long:

| run | corner | `bias_ua` | `bias_settle_ns` | `bias_power_mw` | off current (nA) | CPU (s) |
|---|---|---|---|---|---|---|
| bias tt | tt | 19.88 | 0.25 | 0.029 | 0.27 | 18.5 |
| bias ss | ss | 18.96 | 0.31 | 0.026 | 9.7 | 27.6 |
| bias ff | ff | 20.62 | 0.16 | 0.032 | 0.07 | 18.7 |
| bias tt, cwire 0.3 fF | tt | 19.88 | 0.29 | 0.029 | 0.27 | 24.3 |

The off current at ss is the leakage of the output units at 125 C. Within the blocks bench the bias run goes beside the other parts. It took 102,018 time points and 31 to 42 s of CPU at tt while it ran for 1 us.

We also ran the same deck once at the crossings that the specification's ranges allow, outside CI.

| case | models, temperature, supply, passives | `bias_ua` | `bias_settle_ns` |
|---|---|---|---|
| slow and cold | SS, -40 C, 0.665 V, x1.2 | 13.13 | 0.32 |
| fast and hot at low supply | FF, 125 C, 0.665 V, x0.8 | 29.60 | 0.23 |
| slow with low passives | SS, 125 C, 0.665 V, x0.8 | 24.51 | 0.26 |
| fast with high passives | FF, -40 C, 0.735 V, x1.2 | 11.90 | 0.20 |
| typical, cold | TT, -40 C, 0.70 V, x1.0 | 16.08 | 0.24 |
| typical, hot | TT, 125 C, 0.70 V, x1.0 | 24.76 | 0.26 |
| typical, low supply | TT, 25 C, 0.665 V, x1.0 | 19.11 | 0.27 |
| typical, high supply | TT, 25 C, 0.735 V, x1.0 | 20.55 | 0.24 |

The crossings above were run into the former 4-fin diode. With the DCO's 2-fin diode the current is 4% lower at tt and 9% lower at ss, because the higher gate voltage of the smaller diode leaves less drain voltage for the output units.

With `en` tied to `vdd` and the supply ramped from 0 to its corner value in 200 ns, the reference started and reached 19.88 uA at tt, 18.96 uA at ss and 20.62 uA at ff.

## Known weaknesses

- The current is nearly proportional to absolute temperature and inversely proportional to the resistor. At the sign-off corners the two trends partly cancel (18.96 to 20.62 uA), but over the crossings the current spans 11.9 to 29.6 uA. The DCO's bands must absorb this.
- Into the DCO's 2-fin diode the current is 19.2 uA at tt and 17.3 uA at ss, 4% and 14% under the DCO's design value of 20 uA. A 4-fin diode in the DCO, or one more 5 uA output unit here, would make up the difference. The DCO's benches and the loop run on the current as it is.
- The supply sensitivity is about 7% over the 0.665 to 0.735 V range, because no branch is cascoded at 0.7 V.
- The start-up NOR draws 0.85 uA at tt while the reference runs.
- The bench needs a 10 ps step ceiling and starts from zero (see the failure notes), so it costs about 6 s of one core for 200 ns of a circuit of 17 transistors.
