# Logic bench starved of CPU in the sign-off run

A whole sign-off run failed `logic_bench`, so the hold-code fault could catch nothing. The same bench passes alone in 2.6 minutes on four workers, and through `signoff sim` on a fresh clone with an empty HOME in 72 s. The part of the sign-off output that was kept does not give the reason, so the cause below comes from the priorities, not from a log.

Cause: all eleven bench runs start at once, and for their first ten minutes the four loop corners run eight ngspice processes at normal priority (the DCO fit beside the TDC measurement). The logic bench ran at nice 10 beside eighteen block ngspice runs at the same priority, which leaves it about a third of a core, so its 15-minute time-out most likely came first.

Fix: the logic bench runs at nice 5, below the loop runs and above the block runs, which gives it about one core in those minutes, and its time-out is 20 minutes. Beside four busy processes at normal priority and eighteen at nice 10 it took 2.6 minutes (251 s of CPU). The gate bench stands at nice 5 for the same reason.
