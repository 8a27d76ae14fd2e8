# Loss flag past 4 periods with a slow DCO

`ref_monitor_stretch_tb` stops the reference in the period after a run of adds, with no add in the periods that follow. With the DCO 1.3% slow, at N = 12 and 16, `lor` came 4.03 reference periods after an edge missing 0.1 ns after a `clk_dig` rise.

## Cause

The Gray-count flag comes on the count's second still edge, four `clk_dig` periods after the rise before the missing edge. A DCO that is slow in a re-acquisition makes each of those periods longer than a reference period, so the flag nears 4 (1 + drift) periods, 4.05 at 1.3% slow. The logic bench's second losses are made with the DCO on frequency and do not show it.

## Fix

None in this release. The rule on lengthened periods does not reach this case, since no add lengthened the still periods.
