# Loss flag past 4 periods with a slow DCO

`ref_monitor_stretch_tb` stops the reference in the period after a run of adds, with no add in the periods that follow. With the DCO 1.3% slow, at N = 12 and 16, `lor` came 4.03 reference periods after an edge missing 0.1 ns after a `clk_dig` rise. The logic bench showed the same once its second losses were made with the DCO slow: with the monitor of the release before, `reacquire_loss_slow_1p3pct_n16` and `_n12` (1.3% slow) flagged at 4.03 and 4.05 periods, `reacquire_loss_slow_1p9pct_n16` at 4.07 and `reacquire_loss_slow_0p8pct_n12` at 4.02.

## Cause

The Gray-count flag came on the count's second still edge. That edge saw the period before last through a synchroniser of two rising-edge flops, so the flag came four `clk_dig` periods after the rise before the missing edge. A DCO that is slow in a re-acquisition makes each of those periods longer than a reference period, so the flag neared 4 (1 + drift) periods, 4.05 at 1.3% slow. The rule on lengthened periods did not reach this case, since no add lengthened the still periods. The logic bench's second losses were made with the DCO on frequency and did not show it.

## Fix

The second flop of the Gray-count synchroniser takes the falling edge of `clk_dig`. The count then reaches the rising edge a period sooner, and the flag on the second still count comes at most 3 (1 + drift) periods after the missing edge, which holds 4 periods up to 33% slow. The rule itself is unchanged, two still counts over two whole `clk_dig` periods, so a live reference still cannot raise it. The first flop has half a period (2 ns) to resolve, which is far more than a flop of the kit needs. NO_REF and the return counts move a period earlier with it.

We first weighed flagging on one still count whenever the DCO is known to be slow, from the drift between successive usable words. It would need a bound that holds after the last usable word, and a write of N or a filter step can make the DCO fast within a few periods, so it was not built.

With the fix, `ref_monitor_stretch_tb` flags within 3.05 periods at 2% and 1.3% slow, and the logic bench's slow second losses flag at 3.00 to 3.05 periods.
