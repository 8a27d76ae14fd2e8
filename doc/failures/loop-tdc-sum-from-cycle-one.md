# TDC running sum from cycle 1

With the row's conversions fixed at cycles 1 to 32, the running sum of the TDC words read 2.09 LSB at tt and 2.52 LSB at ss, against a limit of 2 (bench `loop` run alone, N = 16, schematic). In the last release the same words gave 1.33 LSB at tt.

Cause: the sum used to begin at the lead-in conversions before LOCKED, and at tt their residue (+1.33 LSB over the first two words) held the later drift inside the limit. From cycle 1 the words drift against the fb-first offset by about -0.05 LSB a cycle at tt and +0.07 at ss. The offset comes from paced conversions that stop the ring at 12 of its 16 positions, while at lock the set point of one whole turn stops the ring at the same position in every conversion, so the loop sees that position's offset and not the turn's mean. Two runs at ss that held the ring at positions 1 and 13 read exactly 16 in every word, so the error belongs to the position the loop settles on and is not the same at every position.

Fix, not yet in the release: a set point of 17 LSB, one turn and one LSB, so that the ring steps through every stop position at lock and the loop averages their offsets as the paced conversions do. The RTL's set point, the TDC measurement's set point and its paced intervals (moved by one LSB) change together. One run at tt with that change read 1.45 LSB, a residual of 7.57 ps and a model agreement of 0.40%. It must still be run at ss, ff and tt with doubled wire loads, and the logic bench must be run again with the plant's set point at 17.
