# Skipped words came in runs once each counter kept clear of both decisions

## Symptom

Each counted stage's copy decides at both of its stage's edges, and the single counter's slip found in review came at stage 7's step from 7 to 8, not at its counting edge. The decode was therefore changed to keep each counter clear of both decisions (stage 7 at positions 7, 8, 15 and 0, stage 3 at 3, 4, 11 and 12). With that rule the logic bench failed 6 checks in 214 simulations, against none with the rule on the counting edges. Among them the band search's start code came 2.4 fine units off (`search_ss_wire2x_n12_phase01`), a 5 LSB kick never reached the filter (`ref_lost_after_kick`), and two returns from HOLD ran the fine code to its end. The loop bench's synthetic run also skipped two words in a row at its start, which the running sum could not bridge.

## Cause

A word is skipped when its two stops lie in different counters' zones. With both decisions excluded the zones alternate every four positions round the turn, so a step of 4 or 12 LSB modulo 16 from a stop in a zone lands in the other counter's zone every time, and every word is skipped for as long as the step holds. With the feedback first these steps are errors of -5, +3, -13 and +11 LSB, which a loop pulling in passes slowly. In the cycle model a start 61 ps ahead with 11.7 ps steps (-5 LSB) from ring position 3, 7, 11 or 15 skipped all 32 words, and nothing then moved the phase. The logic bench's plant skipped words in runs of up to 13 in a re-acquisition. A skip can be bridged, but a steady run of them leaves the loop without a phase detector.

## Fix

The decode keeps each counter clear of its counting edge only (15 and 0 for stage 7, 11 and 12 for stage 3), as before. Those zones lie four positions apart on a turn of sixteen, so no step carries a stop from one zone to the other twice in a row, and at lock no word is skipped. A false clock at the decision where the read counter does not advance (7 to 8 for stage 7) can still put a turn on a word. The TDC note lists it as a known weakness. Excluding both decisions without runs of skips would need zones that neither alternate nor touch, which two counters with two-position zones on a sixteen-position turn cannot give.
