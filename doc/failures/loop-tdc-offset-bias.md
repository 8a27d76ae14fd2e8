# TDC words biased in the loop run

In the first loop runs every TDC word read about 3 ps (0.3 LSB) more at tt, and about 8 ps more at ss, than the LSB and static offset of the TDC bench predicted, so the running sum of word times LSB less the pin interval grew to 10 LSB at tt and 17 LSB at ss over 34 conversions, against a limit of 2.

Tried first, without effect: the offset as the intercept of a fit over the whole interval sweep, then as the mean of 24 short fb-first conversions near the set point, then as the mean of 16 conversions paced at 4 ns with `clear` 2 ns after `fb` and driven by the divider's own `fb` gates, as in the loop.

Cause: the TDC bench ran with a 5 ps step limit and the loop deck with 2 ps. The ring runs 2.5% faster at 2 ps (LSB 11.73 ps at 5 ps, 11.44 ps at 2 ps and 11.46 ps at 1 ps, at tt), so a word of 16 read with the 5 ps figures is about 4 ps long. The constant interval of the paced conversions also stopped the ring at only two or three positions, and a mean of 16 words is good to only one LSB over their count.

Fix: the loop bench measures the TDC at the deck's own step and options. The offset at lock comes from 24 conversions paced at 4 ns over the loop's own intervals, stepped by the golden ratio so that the ring stops at most of its positions, as the slope of a line through their running sum. With this the running sum of the loop run was 1.49 LSB at tt, 1.62 at ss and 1.52 at tt with doubled wire loads (schematic, `benches/characterise.py loop` run alone at each corner).
