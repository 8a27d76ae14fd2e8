# Designed gains drove the fine code to its end in ACQUIRE

## Symptom

With the designed reset gains in place, the return from HOLD at phase 0 drove the fine code to 63 at the first filter step. The loop still locked, but the check that the fine code never reaches an end failed.

## Cause

A slip in the few cycles before the reference loss is seen left the feedback one DCO period (22 LSB) late when the reference came back. That lies inside the alignment window of -16 to 32 LSB, so ACQUIRE added no cycle and the filter started on an error of 23 LSB. Its first step is (alpha + rho) e, and with alpha 1.11 and a factor of 1.14 this is 30 fine units, from 39 to past 63. The placeholder alpha of 0.6 had given 16. The alignment window must stay wider than a DCO period, so it cannot shrink to fit the gain.

## Fix

The first error of each acquisition is taken as its own previous error, so the filter's first step is rho e only and the integral path pulls the phase in, with the proportional path damping it. In the model of the loop a residue of 23 LSB now moves the word by at most 5 fine units, and the phase settles within 2 LSB in about 190 cycles instead of 110. The preset start goes straight to LOCKED and is not primed, so its trace is unchanged. `loop_filter_tb` checks the primed step, and every case of the logic bench passes.
