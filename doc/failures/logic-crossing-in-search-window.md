# Band search counted a dead-zone crossing in its window

## Symptom

The first build of the recovery paths ran the search cases around plants with wider dead zones than the bench's old 0.43 ns (about 0.9 ns at ss with doubled wire loads and 0.6 ns at ff, on an uncommitted copy of the cases). Ten of 64 searches over 16 reference phases ended one to three bands high, for example band 168 against 165 at ss with doubled wire loads and N = 12. The gain calibration put most of them right by comparing the bands on both sides, but the three-band miss started ACQUIRE at fine 1.

## Cause

The crossing detector runs outside the search windows, and the 4 settling cycles before a window are long enough for four unusable words. A crossing that starts on the last settling edge then adds cycles inside the window that follows. Each added cycle delays the feedback by one DCO period, 12 to 16 LSB at those corners, which the 64 LSB rejection lets through, so the drift sum grew and a fast band read slow. With more added cycles the count could also change.

## Fix

A crossing holds the search's settling, and a window that sees a crossing begins again after it. The same 64 cases then all ended in the right band, and so did the committed search cases on the plant with the TDC's own timing. `band_search_tb` checks that a crossing holds the settling and restarts a window.
