# Plant lengthens the wrong period at odd N

While the reference monitor's rule on lengthened `clk_dig` periods was built, the divider's state table (divider note, Design) was worked through for an add at every N. The divider reads `s` in state F and `p_sel` at the transitions out of 0001 and 1110, all of which come after the `clk_dig` rise that changes them and before the next one. The add therefore lengthens the `clk_dig` period that starts at that rise, at every N.

The logic bench's plant takes `p_sel` and `s` at `fb` and places `clk_dig` at ceil(N/2) cycles of the new modulus. At even N it lengthens the same period as the divider. At N = 13 and 15 it lengthens the next one, and at N = 14 and 15 its `clk_dig` comes 7 and 8 cycles after `fb`, against 8 and 9 in the divider's measured table.

## Cause

The plant models the modulus as a property of the `fb` period, and `clk_dig` as the half of it, where the divider decodes `clk_dig` from a fixed counter state.

## Fix

None in this release, since the plant is not changed here. The reference monitor follows the divider, and `ref_monitor_stretch_tb` models the divider. Every recovery case of the logic bench is at even N, so no bench case exercises the difference.
