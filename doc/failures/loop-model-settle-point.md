# Model share taken toward a phase the run had not reached

With the settle point taken as the mean phase of cycles 28 to 32, the difference between model and transistors in the phase recovered over 30 cycles came to 12.0 to 20.4% in the first loop runs of the new bench, against a limit of 20 and 0.3 to 4.6% before.

Cause: the run is still recovering at cycles 28 to 32, by about 0.7 ps a cycle at tt, so their mean lies 5 to 7 ps on the start's side of the point where the transistors settle. The model was started that much closer to its own lock point and recovered that much less.

Fix: the settle point is fitted as the one offset that best lays the model's response on the 32 reference cycles, and both recoveries are taken toward it. The model's gains and start are not fitted. Reanalysed this way, the same runs give settle points of -0.15 to 0.77 ps and model shares of 0.46 to 1.89% (schematic and model, reanalysis of the tables at tt, ss, ff and tt with doubled wire loads).
