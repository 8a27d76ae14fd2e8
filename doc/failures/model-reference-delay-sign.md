# Model took the TDC sign at the pins

Set against the first transistor loop run, the cycle-based model recovered a 69 ps step in 7 cycles with an overshoot of 14 ps, while the transistors took about 25 cycles and did not overshoot.

Cause: the model's TDC decided which edge came first from the phase error at the pins. The TDC delays the reference by about 165 ps inside the block, so near lock the feedback reaches the ring first although it lags at the pins. The model then counted the interval as reference-first and fed the filter an error of 26 LSB for a 6 LSB step.

Fix: the model takes the order from the interval behind the static offset, as the ring sees it. A test now starts the model lagging at the pins with the feedback still first at the ring, and checks the first error against the step.
