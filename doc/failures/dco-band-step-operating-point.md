# DCO band step at ff without an operating point

Once the band-step deck took `ibias` from the bias block, its run from band 95 at ff stopped before the transient. Gmin stepping and source stepping failed with singular pivots at inner nodes of the band driver of line 6 and of the varactors, and ngspice reported that the operating point could not be simulated. The run from band 127 at ff and every tuning point converged.

Cause: the deck held `ibias` and every node of the bias block by `.ic` at the settling run's levels, where it had seeded `ibias` by `.nodeset` at 0.45 V before. The held levels change Newton's path through the band drivers and varactors, and BSIM-CMG meets singular pivots there at some codes, as the loop deck does with either linear solver. The same deck with those levels as nodesets converged directly, and so did it with KLU, after gmin stepping.

Fix: a DCO deck whose operating point fails with the bias held runs once more with the held levels as nodesets. Every deck that converged before gives the same figures, since only a failed run is repeated.
