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

None yet. The static gate stays off main until the loop deck's sensitivity is understood.
