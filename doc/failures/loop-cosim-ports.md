# Co-simulated logic without its ports

Eight loop runs made at once on eight cores stopped in the fixed-code run at six of eight corners: the DCO never started and `ck_p` sat near half supply. Their logs held `mismatched XSPICE/co-simulator input counts: 27/0` (and 98/0 for the outputs), so the logic ran unconnected and `bias_en` never rose. Run again alone, the same deck with the same compiled logic came up with its ports in some runs and without them in others, and a deck that failed with one build passed with a rebuild of the same sources.

Cause: the Icarus shim of d_cosim takes the logic's ports from the first top-level scope that Icarus lists, and Icarus also lists the compilation-unit scope, which has no ports. Which comes first changes from one process to the next.

Fix: `spice.run` reads the head of the log while ngspice runs, stops a run whose co-simulator came up without its ports as soon as the warning appears, and starts it again, at most four runs in all. A deck that never finds its ports fails. `tests/test_spice_run.py` covers the retry, the failure after four runs and a clean run made once.
