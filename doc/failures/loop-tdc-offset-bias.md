# TDC words biased in the loop run

In the loop run every TDC word reads about 3 ps (0.3 LSB) more at tt, and about 8 ps more at ss, than the static offset that the TDC bench measures, so the running sum of word times LSB less the pin interval grows to 10 LSB at tt and 17 LSB at ss over 34 conversions, against a limit of 2.

Tried: the offset was first the intercept of a fit over the whole interval sweep, then the mean of 24 short fb-first conversions near the set point, then the mean of 16 conversions paced at 4 ns with `clear` 2 ns after `fb` and driven by the divider's own `fb` gates, as in the loop. None removed the bias.

Cause: not found. The TDC bench's `clear` is a 300 ps pulse through two inverters, while the loop's is `clk_dig`, one DCO cycle wide from the divider's output inverter; that difference is the next to test. Until then `tdc_count_tt` and `tdc_count` stand unmet in `signoff/pending`.
