# A crossing in a re-acquisition drove the fine code to its end

## Symptom

At ss with doubled wire loads, N = 12, the DCO 0.8% fast in HOLD and the 64th returning edge placed 2.4 or 2.5 ns after `fb`, the fine code reached 63 a few edges after a dead-zone crossing in ACQUIRE, while the error was only -1.5 LSB. At N = 16 with the edge placed at 0.2 ns the code went from 0 to 63 in the same way. The loop relocked, but `fine_never_at_end` failed in all three cases (logic bench, the RTL before this change).

## Cause

The filter was held through the crossing, and its previous error stayed at the word from before the crossing. Each added cycle shifts the phase by one DCO period, so the first usable word after the crossing differed from that old error by the crossing's whole shift. The proportional term, alpha times that difference, took the code to an end of its range.

## Fix

The first usable error after a crossing with the filter running only loads the previous error, as the first error of an acquisition does, so it moves the word by rho e. The three cases now keep the fine code within 2 to 43, and `loop_filter_tb` checks the primed step. The preset start sees no crossing, because the co-simulation wrapper ties `ref_clk` low and no crossing starts without a moving Gray count.
