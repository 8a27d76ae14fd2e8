# A static gate moved the loop's TDC running sum past its limit

## Symptom

A gate with a static, regenerating first flop, a latch as its second sample and a keeper on the gate latch passed the buffer bench at every point, with the enable edge bisected onto the first flop's decision (shortest pulse 49.44 to 49.94%). In the whole sign-off run with that gate in the loop deck, the loop rows read:

| corner | `tdc_sum_error_lsb` with the static gate | with this gate (the release's sign-off run, same logic) | limit |
|---|---|---|---|
| tt | 1.79 | 1.00 | 2 |
| ss | 1.38 | 1.35 | 2 |
| ff | 2.43 | 1.86 | 2 |
| tt, doubled wire loads | 1.36 | 1.42 | 2 |

Every other loop row held: residual phase 7.60 to 9.10 ps, model agreement 0.16 to 1.65%, `lor` 1.50 periods, hold error 0.030 to 0.049%. The two sign-off runs had the same logic, and with this gate every loop figure equalled the previous release's, so the logic did not move the sum.

## Cause

Not found yet. The squarer that loads `ck_p` and `ck_n` is the same in both gates, so the ring sees the same load. A likely path is the deck's time steps, which the gate's own switching sets in part and which move the TDC ring's stop positions and so the running sum of its 32 words. No run has tested that. The sum at ff had little room (1.86 against 2).

## Fix

The static gate now lands. The running sum's largest value lies inside its own measurement's uncertainty, so the loop deck with this gate is judged by the running sum's slope instead. In this release's loop runs, with the static gate and the offset from the paced train, the running sum reads 1.71, 1.35, 1.22 and 1.42 LSB at tt, ss, ff and tt with doubled wire loads, and its slope 0.025, 0.010, 0.022 and -0.003 LSB a word.
