# Calibrated start left the target beyond the fine range

## Symptom

The cold start of the wide-range plant at N = 12 never locked. The band search ended in band 128 as planned, but the target needs fine 70 there, so ACQUIRE ran the fine code to 63 and timed out.

## Cause

The band search ends in the highest band at or below the target at fine 32, so the target can lie anywhere up to one band step above fine 32. The wide-range plant has 49.5 fine units a band step, and the built DCO has as little as 1.60 band steps of fine range at ff. ACQUIRE cannot step the band, and it started from fine 32.

## Fix

After its third window, at fine 32 in the next band, `gain_cal` keeps whichever band has the smaller drift magnitude at fine 32. It then divides that drift by the measured product and starts ACQUIRE from 32 + drift / P, clamped to 1 to 63. Comparing two drifts needs no LSB value, and the search's own rules are unchanged. The target now lies within half a band step of fine 32. The wide-range plant at N = 12 locks in 6.98 us, with ACQUIRE starting in band 129 at fine 20 (the plant's crossing is 20.5), and every cold start of the bench checks that ACQUIRE starts in the nearer band within 2 fine units of the plant's crossing.
