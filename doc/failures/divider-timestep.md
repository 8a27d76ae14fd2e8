# Divider bench stalls with "timestep too small"

The first divider transients stopped within the first nanosecond with "Timestep too small", the step cut to about 1e-23 s and the trouble reported at the node that drives the divider's clock input. The maximum step was 6.25 ps, a fortieth of a 4 GHz cycle.

We narrowed it down by hand. Two kit inverters in a chain run cleanly at that step, and a single TSPC flop clocked by an ideal pulse also runs. A TSPC flop clocked through two inverters stalls. The solver options we tried (trtol, reltol, chgtol, itl4, gear) did not help, and xmu=0.4 moved the stall without removing it. The cause appears to lie in the BSIM-CMG model's convergence near a clock edge with a large step, and was not found.

Fix: the bench limits the step to 2 ps and repeats a run once at 1 ps if the stall still happens. At 3 and 4 ps the same deck finished at typical, but not with margin enough to rely on at every corner. The 2 ps step sets most of the bench's CPU time.
