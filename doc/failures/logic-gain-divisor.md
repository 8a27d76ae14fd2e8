# Gain calibration divided by one

## Symptom

The first run of `gain_cal_tb` gave a product of 0.99998, the top of its 16-bit field, in every case, and ended every calibration in CAL_FAIL. The drift read back at fine 48 was 21 LSB a cycle where the model gives 0.94.

## Cause

The sequential divider took its operands from the same combinational mux that starts it. The mux gives the divisor (the number of usable pairs, or the product) only in the cycle that starts a division and a divisor of 1 in every other cycle, so the 40 restoring steps divided by 1.

## Fix

The divider keeps its divisor in a register loaded with the dividend at the start. The bench now finds the product within 2% of the model's at three operating points and fails with a swapped sign or a factor of 2 in the product or in the factor.
