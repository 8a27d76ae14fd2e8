# Divider operating point fails at the fast corner

At ff (0.735 V, -40 C) the divider bench stopped before its transient began: gmin stepping and source stepping both failed and the transient operating point ended in "timestep too small". At typical the same deck converged only after source stepping.

Cause: every TSPC flop leaves one or two nodes floating at DC, whichever level the clock rests at, so the operating point has no unique solution. The prescaler and the counter also close loops through these flops.

Fix: the bench ramps both supplies from zero in 100 ps and starts the transient with uic. This is a real power-up from an empty state, which the counter has to leave by itself anyway, and the first period of every run is discarded as settling.
