# DCO band range too wide

## Symptom

The first band bank used 100 nm varactors. At tt it tuned from 1.57 to 6.19 GHz, a ratio of 3.95, and the top band step was 1.15%, well over the 0.78% that the fine bank can cover with a 1.0 MHz LSB.

## Cause

With a binary capacitive bank the frequency goes roughly as 1/C, so the relative step at the top band is the total tuning ratio less one, divided by 255. A ratio near 3 gives 0.78%, and 3.95 gives about 1.15%.

## Fix

The band varactors were shortened, first to 60 nm and then to 55 nm, which lowers their on-capacitance and leaves the off-capacitance unchanged. In the final design the ratio at tt is 2.84 (2.19 to 6.23 GHz) and the top step 0.69%. At ff the top of the range rises faster than the bottom, so the top step there is 0.92%, still above 0.78% (see the block note).
