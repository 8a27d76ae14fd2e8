# Bias bench convergence

Three things stopped the bias bench or spoiled its figures.

- With trap and the default step, the transient stalled with "timestep too small" at `en` just after the enable edge, at two of the three corners. The edge comes through 2 kOhm into a few gate capacitances, and the start-up kick follows within 100 ps. A larger capacitor on `en` and a looser iteration limit each fixed one corner and broke another.
- Trap with `itl4=100` ran at typical, but the load current then alternated by 3% from step to step for the rest of the run, so the 1% settling test never passed and reported the whole run.
- After the resistor and fin ratio changed, the operating point of the disabled reference at -40 C reported a singular matrix (once at `en`, once inside an output unit). ngspice recovered by gmin stepping, but the warning fails the run.

Fix: the deck uses gear with a 10 ps step ceiling and `itl4=100`, and it starts from zero (`uic`). With `en` low from the start, the reference is off again within a few nanoseconds, and the off current is read from 10 to 20 ns. The run costs 20 to 30 s of one core.
