# Loop deck operating point with the band drivers

The first loop runs after the band drivers were sized to their lines stopped before the transient: gmin stepping reported a singular matrix at a varactor's inner drain and at a driver's load device, source stepping failed, and the transient operating point ended with "timestep too small". It happened in the fixed-code run at tt and at tt with doubled wire loads, and in the loop run at ff, while other decks of the same kind passed. The deck with the former drivers passed, and so did the new one without its `.ic` line.

The cause was the state of the logic's outputs at the operating point. The bridges gave an output that the logic had not yet set as half supply, so every band driver sat with its input at its switching point and four high-gain stages in a row, next to the held ring and TDC nodes. Seeding `ibias`, as the DCO bench does, let some decks through and not others, and seeding the drivers at the preset band helped the deck with doubled wire loads but not the one at ff.

The bridges now give such an output as low, and the deck seeds `ibias` at 0 V, where the disabled bias holds it at the operating point (7 mV; the DCO bench seeds 0.45 V, where its ideal 20 uA flows), and each band driver as for a low pin. Those seeds let the failed decks through, but the next fixed-code run at ff, at fine 10 where the first had run at fine 34, failed again with a singular pivot at a varactor's inner drain.

The pivots are the linear solver's. Sparse 1.3, ngspice's default, meets them at the inner nodes of the large drivers and varactors in the first steps of gmin stepping. With KLU every deck that had failed up to then reached its operating point, but in a whole sign-off run the fixed-code run at ss (band 231, fine 24) failed with KLU and `ibias` at 0 V, where Sparse 1.3 with the same seeds and either solver with `ibias` at 0.45 V passed. Neither solver nor seed serves every code and corner, and where either converges it gives the same solution, so the bench now tries four ways in turn (Sparse 1.3, then KLU, with `ibias` at 0 V, then both with 0.45 V), moves on only when the log says the operating point could not be simulated, and prints the way that served. The TDC measurement keeps Sparse 1.3.
