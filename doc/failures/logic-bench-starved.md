# Logic bench starved of CPU in the sign-off run

The logic bench gave no value in a whole sign-off run, so `logic_bench` and `logic_reset` failed and the hold-code fault could catch nothing. Alone it passes in 2.6 minutes on four workers.

Cause: all eleven bench runs start at once, and for their first ten minutes the four loop corners run eight ngspice processes at normal priority (the DCO fit beside the TDC measurement). The logic bench ran at nice 10 beside eighteen block ngspice runs at the same priority, so it got about a third of a core, and its 15-minute time-out came first.

Fix: the logic bench runs at nice 5, below the loop runs and above the block runs, which gives it about one core in those minutes, and its time-out is 20 minutes. Beside four busy processes at normal priority and eighteen at nice 10 it took 2.6 minutes (251 s of CPU).
