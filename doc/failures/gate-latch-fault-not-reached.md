# A gate-latch fault that the sign-off run never simulated

## Symptom

The planted fault that swaps the gate latch's clocks stopped the gate bench on a patched copy run by hand, but in the whole sign-off run every `runt` item passed under it. The netlist of `outbuf_latch` in the fault's run folder was the same as in the clean run.

## Cause

The patch edits the leaf schematic, and the benches read the netlists that `make netlist` wrote before sign-off copied the project. Nothing in the copy netlisted the patched leaf again, so the fault run simulated the clean gate. By hand the netlist had been made after the patch.

A second fault lay behind it. The bisection onto the first flop's decision judged each trial by the output pulse one and a half periods after the decision. A latch that is transparent while `ck` is high moves that pulse half a period earlier, so the late end of the bracket read as early and the bench stopped with an error. Sign-off does not count a crash as a catch.

## Fix

The fault entry has a `build` step that netlists the latch again after the patch. The bisection now judges a trial by the first flop's own output, which must hold its old level at the decision edge and show the new one at the next. A fault behind the flop can no longer move the bracket, and the bench reports the runt as a figure.
