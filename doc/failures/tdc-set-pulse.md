# TDC flags never set

## Symptom

In the first tt run neither flag was ever set, so `valid` stayed low and the ring never ran. The set pulse at the NAND output of the edge detector only fell to about 0.4 V, and the clear pulse to about 0.6 V.

## Cause

The pulse width came from three minimum-length inverters of one fin. Their delay (about 15 ps in all) is shorter than the time the stacked NAND needs to pull its output low, so the pulse ended before it reached the NAND latch threshold.

## Fix

The three inverters in `tdc_pulse` use 60 nm devices, which gives a pulse of about 40 ps at tt. Every flag, the clear pulse and the register write pulse now swing to the rail.
