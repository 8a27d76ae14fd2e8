# DCO band step with the output gate open

## Symptom

With one driver for every band line (an 8-fin inverter into a 128-fin inverter), a step from band 127 to 128 and back while running made a short half cycle at `ck_p` of 120 ps against 150 to 157 ps at tt, 39.1% of the period, and 40.0% at the buffer output. On the step back line 0 crossed half supply 27 ps after the step and line 7 68 ps after it, and on the step up line 7 took 114 ps.

## Cause

Line 7 carries 128 times the varactor fins of line 0 through the same output stage, so it switched 40 to 90 ps after the small lines. For that time the code seen by the ring was 0 or 255 in the switching bits. Every one-code step across a carry meets this, because the bits that turn on and off have nearly equal weight.

Equal timing alone was not enough. With all lines at the same 50% time (within 4 ps) the half cycle was still 46.3% at tt. A varactor is only strongly coupled while its line is below the ring node by a threshold, so a falling line adds its capacitance late in its swing and a rising line removes capacitance early in its swing. The ring therefore saw the capacitance of both groups removed at once for a few picoseconds, and the inversion charge of the large lines stretched the end of a fall further. Ideal lines (0.5 Ohm sources, 15 ps ramps) gave the same residue unless the rising lines were delayed.

## Fix

Every line has its own four-inverter driver (`dco_driver0` to `dco_driver7`). The last two stages scale with the line (output 32 n and 40 p fins per 128 varactor fins), so every line slews alike, and a gate load on stage 2 makes every line's stage 2 see line 7's load, so every line switches at the same time. Stage 2 has a strong pull-down and a weak pull-up, so a line rises 40 to 50 ps after the others fall and the bank adds its new capacitance before it removes the old. The shortest half cycle after the step is now the ring's own low half at tt and ff at the bench's two phases, and within 0.8% of it at the worst phase found at ff (DCO note, band step with the gate open).

A first version with the output an eighth of the varactor fins and the same skew still lost 2 to 3% at ff, because the fall of line 7 slowed near 0 V while its varactors inverted. Doubling the output stage removed that.
