# Loss flag late after a walk add on consecutive periods

The walk after HOLD now makes its adds on consecutive feedback periods. A placement sweep of the second-loss case (reference stopped on the first edge due within 0.1 ns after a `clk_dig` rise in the re-acquisition, tt, N = 16, 64th returning edge every 0.05 ns from 0 to 3.95 ns after `fb`) made the stop at 18 placements, and 14 of them raised `lor` 4.05 to 4.06 periods after the missing edge, beyond the 4-period row. The walk that waited four edges between adds made the stop at 14 placements, all within 4 periods.

## Cause

The add of the run that reaches the divider on the `clk_dig` rise 0.05 ns before the missing reference edge was decided and applied on good words, so the rule that drops a walk add on a `valid`-low conversion does not touch it. It stretches the next `clk_dig` period by one DCO cycle. The Gray-count flag rises on the second still count, about 3.99 periods after a reference edge missing just after a rise, and the stretch moves it by 1/N of a period. In the spaced walk the stop always fell on the edge after an add had shown, with the next add four edges away, so the case never met the stretch.

## Fix

None in this release. With the reference live, a stretched `clk_dig` period always holds a reference edge, so the reference monitor could flag on one still count over a period that it knows the divider stretched. That needs the applied divider increment in `ref_monitor`, a port through `adpll_logic`, which this release does not change. The logic bench keeps the placement at 1.8 ns as `reacquire_loss_in_walk`, whose `second_loss_lor` check is a listed miss at 4.05 periods.
