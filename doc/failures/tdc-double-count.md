# Counter advanced twice at one wrap

## Symptom

In the stopping-point sweep at tt one conversion stopped at position 15 with count 29, and the next, one wrap later, read count 31. The word after it was 16 LSB too large.

## Cause

Stage 7 was read through a free-running cross-coupled buffer. When the ring stopped with stage 7 in mid-edge, both buffer inputs floated near mid-rail and the buffer output, which clocks the counter, rested between the rails for the whole hold. A toggle flop whose clock sits at mid-rail has both latches partly open, so it can toggle more than once.

## Fix

The buffer is now a latch that follows stage 7 while `run` is high and closes with the ring. Its cross-coupled pair resolves a stopped edge within a few tens of picoseconds, and the counter and the phase7 register bit read the same resolved value. This costs 4 devices.
