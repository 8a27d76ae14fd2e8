# Loop's TDC offset moved by the block bench's clear

The block bench's TDC schedule cleared the TDC 1.1 ns after the later pin edge. At ss with doubled wire loads `ready` rises 1.37 ns after that edge, so the bench stopped there with no edge before the clear. We moved the clear to 1.7 ns for every conversion of the schedule.

The loop bench measures its TDC LSB and offset with the same schedule at its own step. In the CI run after the change the ss loop run measured a feedback-first offset of 241.5 ps, its TDC running sum reached 19.3 LSB (1.62 before) and the model agreement 26.6% (2.56 before), while the start error was unchanged at 29.3 ps. At ss the ring's counter can read a whole turn wrong in a conversion (a run of the loop bench at ss with another sweep saw one word read 30 where 14 was due, 15 ps on the offset), so a change of the sweep's timing can move such a word into the measurement.

Fix: the clear time is a parameter of the schedule. The block bench takes 1.7 ns, and the loop's measurement keeps 1.1 ns, which is in time at tt, ss and ff, so its deck is the same text as before at every loop corner. A test holds both values. The counter fault itself belongs to the TDC's margin work and is not repaired.
