# clk_dig decoded from whole counter states misses the clear margin

The first decode placed `clk_dig` on a whole program-counter state, two or three DCO cycles long. Worked through by hand at lock, the half-period rule then forces a late state for the odd P values:

| N | rise after fb | fall after fb | clear margin |
|---|---|---|---|
| 14 | 8 cycles, 2.29 ns | 10 cycles, 2.86 ns | 1.14 ns |
| 15 | 9 cycles, 2.40 ns | 11 cycles, 2.93 ns | 1.07 ns |

Both miss the 1.2 ns that the TDC needs between the end of its clear and the next `fb`. The error was found on paper, before any simulation.

Fix: `clk_dig` and `fb` are both gated with the low phase of the prescaler output, so each is one DCO cycle (two in the swallow cycle for `fb`) and can be placed with a resolution of one DCO cycle. The decoded state is moved by one for P = 7 and 8, which the twisted-ring counter gives without extra logic. The worst clear margin by calculation is then 5 cycles at N = 15 (1.33 ns).
