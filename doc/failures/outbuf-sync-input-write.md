# First enable flop not written through en's source

## Symptom

The first version of the regenerative first flop took `en` through a 2-fin transmission gate onto its master node, held there by a 2-fin slvt keeper against a 4-fin slvt inverter. At ff (-40 C) the bisection's first run never opened the gate. While the master was open, `en` sagged from 0.735 V to 0.54 V and the master node rose only to 0.25 V.

## Cause

The write was ratioed against the keeper through the 2 kOhm source that stands for the logic's output. At ff the keeper draws about 100 uA, so the source resistance alone cost 0.2 V and the transmission gate lost the fight. A weaker pair (a 1-fin lvt keeper and a 2-fin lvt inverter) halves that current, but regenerated with a time constant of 5.3 ps at ss with doubled wire loads, against 2.5 ps.

## Fix

The master takes `en` on the gates of a clocked inverter (6 fins p, 4 fins n), so the logic drives only gate capacitance and the ratio is set inside the cell, against a 2-fin slvt keeper of 40 nm. The inversion this adds is carried to the output (`sample1b`), and the second sample inverts it back.
