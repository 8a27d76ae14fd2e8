# Loop deck operating point with the band drivers

The first loop runs after the band drivers were sized to their lines stopped before the transient: gmin stepping reported a singular matrix at a varactor's inner drain and at a driver's load device, source stepping failed, and the transient operating point ended with "timestep too small". It happened in the fixed-code run at tt and at tt with doubled wire loads, and in the loop run at ff, while other decks of the same kind passed. The deck with the former drivers passed, and so did the new one without its `.ic` line.

The cause was the state of the logic's outputs at the operating point. The bridges gave an output that the logic had not yet set as half supply, so every band driver sat with its input at its switching point and four high-gain stages in a row, next to the held ring and TDC nodes. Seeding `ibias`, as the DCO bench does, let some decks through and not others, and seeding the drivers at the preset band helped the deck with doubled wire loads but not the one at ff.

The bridges now give such an output as low, so at the operating point every band pin is at a rail, and the deck seeds every driver's stages and line at the levels of a low pin. It also seeds `ibias` at 0 V. The DCO bench seeds it at 0.45 V, where its ideal 20 uA flows, but in the loop deck `bias_en` is low at the operating point and `ibias` sits at 7 mV there, and a seed of 0.45 V failed at ff while 0.40 V passed. With these seeds the operating point was reached in every deck that had failed (fixed-code runs at tt, tt with doubled wire loads and ff) and in the loop decks at tt and ss and a fixed-code deck at N = 15. The power-on pulse loads the preset codes 10 ps into the run, in the fixed-code run and the loop run alike, so the start that the fixed-code run measures is still the loop run's.
