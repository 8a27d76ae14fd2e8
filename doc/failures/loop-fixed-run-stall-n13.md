# Fixed-code run stalls at N = 13

## Symptom

`make loop-every-n` at tt, set point 17 LSB: N = 12, 14, 15 and 16 passed their fixed-code runs, and N = 13 (band 128, fine 34) stopped there with "Timestep too small; time = 1.749e-08, timestep = 2.5e-24: trouble with node vbench#branch". 17.49 ns is the first point of the run's single reference edge (the source's ramp from 17.49 to 17.51 ns).

## What we ran

Copies of the stalled deck, each changed in one thing, all at tt, 2 ps, schematic:

| change | result |
|---|---|
| none (the bench's run) | stall at 17.49 ns |
| reference edge 100 ps later | stall at 17.59 ns, again the edge's first point |
| KLU in place of Sparse 1.3 | stall at 17.49 ns |
| 10 kOhm from the bench supply to ground | ran to its end; reference at the TDC pin 17.513 ns, LOCKED at 15.10 ns |

## Cause

The bench supply feeds only the reference buffer (`div_nand3` and `div_inv4`), so between edges its current is leakage. ngspice's test on a branch current is the relative tolerance times the current plus an absolute 1 pA, so on that branch Newton must hold the current to about 1 pA. At the edge's first point it did not, and the step fell until the run stopped. The stall follows the edge and not the solver, and a standing current through the branch removes it, so we take the absolute bound on that branch as the cause; the runs above are all the evidence. Why this code and division ratio stall and the others do not is not known.

## Fix

The loop bench runs a deck that stalls once more with `Rbleed` (10 kOhm, 70 uA) from the bench supply to ground, which makes the relative part of the test hold on that branch. The source is ideal, so no node voltage of the deck moves. The bleed comes in only after a stall, so the corner runs, which did not stall, are the same decks as before. The bench prints `fixed_bleed` and `loop_bleed`.
