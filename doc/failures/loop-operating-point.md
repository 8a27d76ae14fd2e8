# Loop deck without an operating point

The first fixed-code run of the loop deck stopped before its transient: gmin stepping and source stepping failed on the TSPC flops of the divider and the output gate, and the transient operating point ended in "timestep too small" at a ring node of the DCO.

Cause: every TSPC flop leaves a node floating at DC, whichever level its clock rests at, so the operating point has no unique solution once the ring is held by `.ic`. The block benches avoid it by starting from zero with `uic`, which the loop deck cannot do because the bias and the DCO's mirror must start settled.

Fix: the loop deck sets `rshunt=1e10`, a DC path from every node to ground. The dynamic nodes then hold their charge for about 0.5 us, far longer than a clock phase, and the operating point converges after gmin stepping. `benches/spice.py` no longer takes ngspice's recovered "Warning: singular matrix" during gmin stepping as a failed deck; a stepping that does not recover still ends in "timestep too small" and fails.
