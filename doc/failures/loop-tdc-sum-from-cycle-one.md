# TDC running sum from cycle 1

With the row's conversions fixed at cycles 1 to 32, the running sum of the TDC words read 2.09 LSB at tt and 2.52 LSB at ss, against a limit of 2 (bench `loop` run alone, N = 16, schematic). In the last release the same words gave 1.33 LSB at tt.

Cause: the sum used to begin at the lead-in conversions before LOCKED, and at tt their residue (+1.33 LSB over the first two words) held the later drift inside the limit. From cycle 1 the words drift against the fb-first offset by about -0.05 LSB a cycle at tt and +0.07 at ss. The offset comes from paced conversions that stop the ring at 12 of its 16 positions, while at lock the set point of one whole turn stops the ring at the same position in every conversion, so the loop sees that position's offset and not the turn's mean. Two runs at ss that held the ring at positions 1 and 13 read exactly 16 in every word, so the error belongs to the position the loop settles on and is not the same at every position.

Fix: the set point moved off the turn boundary. The RTL's set point, the plant's, the cycle model's, the TDC measurement's and the span of its paced intervals change together, and the logic bench was run again with the plant at the new set point (0 failed checks).

- **17 LSB, one turn and one LSB**, was run first at every corner (bench `loop` run alone, N = 16): 2.16 LSB at tt, 1.58 at ss, 1.39 at ff and 1.11 at tt with doubled wire loads. At tt it did not help. The run starts with the feedback 60 ps late, so the words rise from 13 toward 17, and the loop is still about 7 ps from lock at cycle 32: its words sat at 16, one whole turn, from cycle 20 to 30, the ring stopped at one position again, and the sum fell from -0.1 to -2.16 LSB over cycles 25 to 32. An earlier run at tt with a narrower span of paced intervals had read 1.45 LSB.
- **15 LSB, one turn less one LSB**, is the fix in the release. From the same start the words rise from about 9 to 15 without a word of 16, so the ring steps through the turn on the way and at lock. The corner runs read 1.00 LSB at tt, 1.35 at ss, 1.86 at ff and 1.42 at tt with doubled wire loads.

Both set points keep the ring stepping at lock; the choice between them rests on the specified start, which has the feedback late.
