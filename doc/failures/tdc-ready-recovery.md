# Spurious ready at the start of a conversion

## Symptom

With a wait chain of six symmetric long-channel inverters, `ready` rose about 0.7 ns after `valid`, and a short write pulse appeared as soon as `valid` rose in the next conversion. The register was then loaded while the ring was still running.

## Cause

The chain was as slow to fall as to rise. After `clear` it had not returned to 0 by the time the next pair of edges set `valid` again, so the AND of `valid` and the chain output was briefly true.

## Fix

The delays use two cells, `tdc_slow_fall` (400 nm n device, minimum p device) and `tdc_slow_rise` (the opposite), placed alternately so that only the edge that follows a rising `valid` is slow. Three of them delay the write pulse and one more delays `ready` after the write. Both chains recover within a few tens of picoseconds of `clear`.
