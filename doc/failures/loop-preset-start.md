# Loop run started with the bias off

The loop deck first held `por` high through the operating point, so that the logic loads the preset band and fine word before the first step. `por` also clears the bias enable, so the operating point had the DCO's mirror off, and the ring ran slow for the first nanoseconds while the bias started.

Cause: the DCO codes come from registers that only `por` loads asynchronously, and Icarus starts every register unknown. Holding `por` through the operating point was the only way to present the preset at the DCO pins from the start.

Fix: `por` is a 10 ps pulse at the start, and the bias enable rises as soon as it ends. The fixed-code runs that place the reference reproduce the same start, with the enable rising at the same time, so the reference edges follow the feedback edges of the real start. The reference is placed from the settled feedback edges, and the loop only acts from the conversion that enters LOCKED, three reference cycles later.
