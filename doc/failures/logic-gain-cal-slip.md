# Gain calibration counted a dead-zone slip as drift

## Symptom

The logic bench read a product of 0.0277 at ss with doubled wire loads and N = 16, where the plant's is 0.0335, 17% low. The normalisation factor came out 1.21 times too large, and the phase left the 4 LSB band after the lock flag (6.69 LSB) in the same run.

## Cause

The fine 48 window began with the lag at -61 LSB, where the reference edge comes more than 1.3 ns after `fb` and the words are valid but not ready. Four such words raised a dead-zone slip, which added one DCO cycle to one feedback period. By the time the slip showed, the lag had drifted out of the dead zone by itself, so the words on both sides of the slip were usable and were paired. The step of one DCO period (12 LSB at a 21 ps LSB) lies inside the 64 LSB rejection, so it entered the drift sum and raised the mean drift at fine 48 by about 0.2 LSB a cycle.

## Fix

`gain_cal` takes the slip pulse and forms no pair from the edge that sees a slip until three edges later, one more than the slip needs to reach the decoded word. The slip itself stays, so a window stuck in the dead zone still gets its pairs. `gain_cal_tb` now slips inside the fine 48 window and fails without the fix (product 0.0418 against 0.0534). In the logic bench the product at ss with doubled wire loads and N = 16 is now 0.0339 against 0.0335, and the bench's product check is 10%.
