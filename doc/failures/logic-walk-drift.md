# Walk after HOLD spent against a drifting DCO

At tt, N = 16, with the DCO 1% fast in HOLD and the 64th returning edge 2.1 ns after `fb`, the first word of the re-acquisition read 38 LSB, just past the walk's window of -16 to 32 LSB, so the phase had to go round a whole reference period of about 349 LSB. The walk added one DCO cycle and waited four edges for the word to show it. Over those four periods the drift took back about 14 of the 22 LSB of each add, and the 15 adds that N - 1 allowed moved the phase to 153 LSB. The filter started from there.

## Cause

A walk that reads the error after every add pays one period of drift for each of the four edges it waits.

## Fix

The first add is made alone, and the words around it give the step of one add and the drift. The walk then works out the number of adds to the middle of the window from the word that shows the first add, makes them on consecutive periods, and reads the error again, with at most 2N - 1 adds in all. In the same case it now makes 1 + 18 adds and ends at 13 LSB. `sequencer_walk_tb` checks the walk against a drifting phase model, and the logic bench has the returns at 2.1 and 1.9 ns (first words 38 and 55 LSB).
