# Bias operating point lost at the slow cold crossing

The first bias deck stopped at SS, -40 C with "Transient op failed, timestep too small" before the enable edge. The start-up NOR had its enable-gated pmos next to `vdd` and the pmos gated by the nmos gate line below it. With `en` low both are off, so the node between them had no path to either rail, and at -40 C its leakage was too small for the operating point to converge.

Fix: the pmos gated by the nmos gate line now sits next to `vdd`. With `en` low that gate line is at `vss`, so the device is on and holds the middle node at `vdd`. The start-up threshold did not move, and the slow cold case then ran.
