# Logic bench phase checks read the wrong reference edge

The first full run of the logic bench flagged phase errors of about 349 LSB in both drift cases and 168 LSB after the write of a new N, while the loop was locked. Three checks were at fault, not the logic.

- A feedback edge was judged against its nearest reference edge as soon as the case ended. The last edge leads its reference by about 2 LSB, so that reference had not yet come and the edge was paired with the one a period before (4 ns, 349 LSB at tt).
- After the write of N, the lock flag was searched from the write on, and the old lock, still high for a few cycles, was taken as the new one.
- The lock-low check in HOLD started at the edge that raised `lor`, where the state is still LOCKED.

Fix: an edge is judged only once the reference edge after it has been seen, the restart is read from the first BAND_SEARCH after the write (the 10 us limit still counts from the write), and the lock flag must be low from the first HOLD entry on.
