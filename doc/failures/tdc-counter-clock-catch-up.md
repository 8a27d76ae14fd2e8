# Counter advanced by the copy of stage 7 catching up

## Symptom

At ss with doubled wire loads two conversions of the stopping-point sweep read a count one turn off their phase word (`tdc_wrap_errors` = 2, bench `benches/blocks/tdc.py` at ss with cwire = 0.3 fF). One stopped at position 15 with the count already advanced, and one stopped at position 7 with the count advanced twice. The same sweep read no such word at tt and ff.

## Cause

The copy of stage 7 (`Xturn`, a `tdc_sense` latch) stays open after the ring stops so that it catches up with the frozen stage, about 35 ps at tt and 100 ps at ss with doubled wire loads. With stage 7 frozen in mid-edge both of its outputs sit near mid-rail, and the open copy follows them: `turn` fell from 0.66 V to 0.19 V and `turn_b` with it, and only when the copy closed did its cross-coupled pair pull `turn` back to 0.6 V. The counter clock and its complement came from two separate inverters on `turn` and `turn_b`, so both sat between the rails for tens of picoseconds. The first toggle flop then had master and slave open together, which makes q, m, m_b and q_b an odd loop, and one dip of `turn` below the inverter's threshold that came back also counted once.

## Fix tried first

The copy was closed at the stop, on the ring's own `run`. No count slipped, but a copy driven from stage 7 switched 5 to 11 ps after stage 0 at ss with doubled wire loads, so words such as 10000001 appeared (4 at tt, 5 at ss and 11 at ff with doubled wire loads). A twin of stage 7 driven from stage 6 and closed one gate after the stop read no such word in the sweep at ss with doubled wire loads, but at tt it read 01000000 when the ring stopped with stage 6 in mid-edge, because the twin and the phase6 register bit decide on the same floating node with different thresholds.

## Fix

The copy is as it was, so the phase word is read as before. The counter clock is a second `tdc_sense` latch fed through two 1-fin inverters from the copy, so the copy keeps its load and timing. It is shut from the stop until the copy has shut (a NAND of `run_bx` and the copy's own clock), so it holds a rail value while the copy catches up, and afterwards it follows the copy's regeneration, which moves one way only. The complement of the counter clock is made by an inverter from it, so the two cross each other once and never rest together at mid-rail. This costs 20 devices (470 against the budget of 450).
