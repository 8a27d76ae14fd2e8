# A reset in the gate bench came before the gate had reopened

## Symptom

The first gate bench run at ff failed at seed 1 with no output pulse within three periods of the second enable. The gate itself worked: `en` rose at 3.18 ns, the first flop took it at the next falling edge, and `gate` rose at 3.78 ns. A `clr` pulse placed 2.3 periods after that enable closed the gate again at 3.87 ns, before the first output pulse.

## Cause

The reset while running was placed too close to the second enable, which needs up to about 2.5 periods to reach `out`. The pulse also drove `clr`, which the logic raises at power-on only.

## Fix

The reset at ff drops `en` 5 periods after the second enable, at the seed's disable phase, and `clr` stays low. The bench checks that a gate told to open passes a pulse within three periods, and a test covers a clear while running in both directions.
