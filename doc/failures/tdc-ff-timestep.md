# Bench stalls at ff with "timestep too small"

## Symptom

At ff (0.735 V, -40 C) the TDC bench stops with "Timestep too small" at an input edge, with the step cut to about 6e-24 s. The node named is on the bench side of an input buffer (`ref_r` at 4.75 ns, and `clear_r` at 47.5 ns once a wire capacitor was added there). The same deck runs to the end at tt and ss with a 5 ps step limit.

## Cause

Not found. It is the same stall that the divider bench meets near a clock edge with a long step, and it moves with the load on the input node. A 1 fF capacitor there moved it to 8.6 ns, and driving the bench inverters without the 2 kOhm source resistor moved it to 1.5 ns.

## Fix

The bench catches this error and runs the deck once more with a 2 ps step limit, which finishes at ff. The failed attempt and the retry together take about 620 s of CPU at ff, against about 280 s at tt and ss.
