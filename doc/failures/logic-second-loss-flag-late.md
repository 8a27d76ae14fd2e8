# A second loss in a re-acquisition flagged after 4 periods

## Symptom

In `ref_lost`, `ref_lost_after_kick` and `reacquire_loss_after_clk` the reference stopped again during the walk of the re-acquisition, and `lor` rose 4.05 periods after the missing edge, against 4 (logic bench, listed as misses in the earlier release).

## Cause

During the walk the last usable word lies outside the window near the set point, so the two-miss rule waits for the Gray count to stop, and that flag comes about 3.98 periods after the missing edge. The walk had decided an add on the last usable word before the missing edge. The add reached the divider on the conversion whose reference edge was missing and lengthened that feedback period by 1/N of a reference period, which pushed the flag past 4 periods.

## Fix

A walk add is dropped when the conversion sampled as it reaches the divider has `valid` low. A crossing's adds, which are made on such conversions by design, are kept. The three flags now come 3.98 to 3.99 periods after the missing edge, a margin of 0.01 to 0.02 periods.

We also tried pausing a crossing while the gate is open and the Gray count is still, on one still cycle and on the stopped count. Both moved the phase of the walk in `reacquire_loss_after_clk`, so that case found no reference edge within 0.1 ns after a `clk_dig` rise in its 16 periods of ACQUIRE and could not make its second stop. That gave three failed checks (`edge_after_clk`, `reached` and the stale listed name). That rule was not kept, so a crossing that is under way when the reference goes still adds its cycles.
