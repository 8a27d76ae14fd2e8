# The TDC bench's forced slip left stage 3's counter as it was

## Symptom

In the first whole run of the TDC bench with two counters (tt, schematic), the run that forces a slip on stage 3's counter read every word right but showed no slip: T3 - T7 was 356 at its first word and at its second. The bench counted the run as one forced-slip error (`tdc_forced_slips` = 1 of 2). The same pulse slipped stage 7's counter at tt and stage 3's at ff with doubled wire loads.

## Cause

The pulse only pulled current out of the counter's clock node, which makes a clock edge only where the stop left the clock high. The first stop was aimed a quarter LSB short of stage 3's counting edge (position 11), where `count3_clock` is low. At ff it had landed at position 12, and stage 7's first stop at tt landed at position 0 although it was aimed at 15, because a run of several conversions takes other time steps than the single stop that found the edge. An earlier pulse of 100 uA for 40 ps did not overturn the open clock latch at all (ff, doubled wire loads).

## Fix

The bench now pulls 400 uA out of the clock node for 80 ps and then pushes as much in for 80 ps, so the clock rises exactly once from either level. The first stop is aimed at the counting edge itself, the middle of the two positions where the other counter is read, so either side of the edge serves.

With that pulse, the fine stops alone at ss with doubled wire loads read both forced-slip runs as failed: the pulse moved stage 7's counter by two turns and stage 3's by three, and the bench then looked for a move of exactly one turn. Every difference of both runs was right. The bench now counts a move of one to four whole turns in the slipped counter's own direction as a slip and prints the turns (`tdc_forced_slip_turns`).
