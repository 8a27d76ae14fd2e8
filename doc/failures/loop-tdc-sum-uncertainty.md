# TDC running sum wider than its own uncertainty allows

With the fb-first offset taken from its own train of 28 paced conversions, the loop's TDC measurement gave the offset to 0.0164 LSB a word at ff and 0.0137 at tt, against about 0.007 for an ideal quantiser over the same intervals, and the running sum of the train strayed from its line over a span of 2.49 LSB at ff and 1.83 at tt, where an ideal quantiser gives one LSB (`loop.tdc_gain` alone at each corner, schematic, 2 ps, trap, `rshunt`). The loop row's own uncertainty over 32 words is therefore 3.02 LSB at ff and 2.26 at tt, above its limit of 2.

Cause: the ring's 16 stop positions are unequally spaced, so the residue that the ring carries from one conversion to the next is not bounded by one LSB. The end residues of the loop's running sum can differ by as much, and the same spread widens the scatter of the train's sum about its line, which sets the offset's standard error.

Fix: a circuit change is judged by `tdc_sum_slope_lsb_per_word`, which leaves out the end residues, with the offset's error beside it, and not by the largest running sum. A second train of the same length in a third process beside the DCO fit would bring the offset to about 0.01 LSB a word (0.012 at ff and 0.010 at tt, by the square root of two), at the cost of one more core for about ten minutes a corner; this was not built.
