# Loss flag late after a walk add on consecutive periods

The walk after HOLD now makes its adds on consecutive feedback periods. A placement sweep of the second-loss case (reference stopped on the first edge due within 0.1 ns after a `clk_dig` rise in the re-acquisition, tt, N = 16, 64th returning edge every 0.05 ns from 0 to 3.95 ns after `fb`) made the stop at 18 placements, and 14 of them raised `lor` 4.05 to 4.06 periods after the missing edge, beyond the 4-period row. The walk that waited four edges between adds made the stop at 14 placements, all within 4 periods.

## Cause

The add of the run that reaches the divider on the `clk_dig` rise 0.05 ns before the missing reference edge was decided and applied on good words, so the rule that drops a walk add on a `valid`-low conversion does not touch it. It stretches the next `clk_dig` period by one DCO cycle. The Gray-count flag rises on the second still count, about 3.99 periods after a reference edge missing just after a rise, and the stretch moves it by 1/N of a period. In the spaced walk the stop always fell on the edge after an add had shown, with the next add four edges away, so the case never met the stretch.

## Fix

The reference monitor now marks the `clk_dig` periods that an add lengthens and raises `lor` on the first still Gray count over a marked period. With the reference live such a period, a reference period and one DCO cycle long, always holds an edge, so the rule cannot flag a live reference. The divider reads `p_sel` and `s` only after the rise that changes them, so the marked period is the one that rise starts, and the monitor takes `add_cycle` from the sequencer through `adpll_logic` and marks only the adds asked for on a valid word, which the divider always takes. In `reacquire_loss_in_walk` the flag now comes 3.05 periods after the missing edge, and the check has left the list of misses. `ref_monitor_stretch_tb` stops the reference in and just after runs of adds at N = 12 and 16 with the DCO 1.3% slow, on frequency and 1.3% fast, and the monitor of the release before fails 60 of its checks.
