# Logic bench read the expected held code too early

## Symptom

A reference loss that followed a 5 LSB phase kick failed its held-code check: the held code was (147, 37) and the bench expected (147, 39), although the logic held the code in force at the first missing edge.

## Cause

The bench looked up the code in force at the first missing reference edge right after stopping the reference, before the simulation had reached that edge. The log then ended one edge early and gave the code before the kick's filter step. Without a kick the code rarely changes in that edge, so the plain loss case had passed.

## Fix

The expected code is read after the 400 ns wait that follows the stop. A new case, `ref_lost_after_kick`, moves the reference by 5 LSB one edge before it stops, so the filter takes a large error on the edge of the first missing conversion and the filter's code at the flag differs from the last good one. The case checks that difference, so it can tell a hold of the current code from the right one.
