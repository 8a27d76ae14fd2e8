# Edge-slip case judged by the fine code's wander

## Symptom

`edge_slip_stage7_ss_wire2x_n12.fine_kept` failed: the fine code moved 5 units from 22 over the case's 1 us, against the 4 units that the counter-slip case allows.

## Cause

A control run of the same case with no counter slipping moved the code by the same 5 units, so the check measured the loop's own wander at ss with doubled wire loads and N = 12, not a slip reaching the filter.

## Fix

The edge-slip cases check the errors that reach the filter instead, every one within 8 LSB, since a word read from a slipped counter is about 16 LSB off. On a copy of the decode that always reads stage 7, the stage 7 case fails that check (38 LSB), loses lock and holds the phase only within 25 LSB.
