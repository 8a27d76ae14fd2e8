# Output register could not be written

## Symptom

The phase outputs stayed at 255 in every conversion and the count bits moved only part way during the write pulse before falling back.

## Cause

The first latch exposed its storage node as the complement output. That node then carried the 1 fF output load, and the stacked one-fin write inverter could not flip it against the 80 nm keeper within the 40 ps write pulse.

## Fix

The storage node is internal. The latch drives its output through a two-fin inverter, the keeper length is 250 nm, and phase[15:8] come from separate inverters on phase[7:0]. Count and early need no complement, so the register costs 10 devices a phase bit and 8 for the others.
