# Loop deck operating point with the band drivers

The first loop runs after the band drivers were sized to their lines stopped at tt and at tt with doubled wire loads in the fixed-code run, before the transient: gmin stepping reported a singular matrix at a varactor's inner drain and at a driver's load device, source stepping failed, and the transient operating point ended with "timestep too small". The same deck passed at ss and ff, the deck with the former drivers passed at tt, and so did the new one without its `.ic` line, so the held ring and TDC nodes and the larger drivers together left Newton without a start it could follow.

The DCO bench met the same singular matrix when it was built and seeds `ibias` at 0.45 V. That seed alone let the tt deck through but not the one with doubled wire loads. The loop deck now also seeds every band driver's stages and line at the levels of the preset band, and the failed deck with doubled wire loads reaches its operating point with both. The seeds only set where Newton starts from.
