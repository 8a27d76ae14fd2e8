# Phase near the unlock limit in a frequency drift

## Symptom

In the logic bench's drift of +1% over 5 us at N = 16, one feedback edge reached 8.06 LSB, at the unlock limit, during a band step.

## Cause

The band step was not at fault. Over the 32 feedback edges after each of the two steps, the phase moved by no more than 0.44 LSB from the edge before the step, so the band-to-fine ratio (30.6 fine units measured at tt and N = 16, against 30.3 in the plant), the same-edge change of band and fine word and the plant's timing were all right. The phase sat at -7.7 LSB through the whole drift. A type-II loop follows a frequency ramp with a constant phase error of r / rho, and the drift asks for r = 0.0527 fine units a cycle. The reset gains were placeholders (alpha 0.6, rho 0.0068), which give 7.75 LSB, and the step's 0.3 LSB brought one edge to 8.06.

## Fix

The reset values of ALPHA, RHO and GAIN_NOMINAL are now the designed loop: alpha 1.1123, rho 0.01265 at a product of 0.0530 (2.4 MHz crossover, 0.45 MHz zero). The tracking error is 4.2 LSB and the largest edge 4.19 LSB. The drift cases now also check that a band step moves the phase by no more than 2 LSB from the edge before it (0.57 LSB in the drift up and 1.08 LSB in the drift down).
