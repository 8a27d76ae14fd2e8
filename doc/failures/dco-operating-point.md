# DCO start-up in the bench

## Gmin stepping

At ss, and at every corner once the band drivers were added, the operating point before the transient fell back to gmin stepping. On the way ngspice printed "singular matrix" for an internal node of a varactor or of the bias diode. The run finished, but the bench treats that message as a failed deck.

Newton starts from 0 V on every node, where the band drivers and the bias diode are off and the varactor lines and `ibias` have almost no conductance. The bench now sets `.nodeset` values for `ibias` (0.45 V, and later its settled level by `.ic`) and for each band line and its driver's inner node from the band code, and the operating point converges directly. Any other deck that holds the DCO needs the same nodesets.

## Bias settling

With the ring held by `.ic` for the operating point, the tail sits near 0 V and `ibias` about 10 mV above its running level. Once the ring starts, `ibias` settles through the 1,280-fin mirror gate with a time constant near 1.5 ns. At tt, in a 12 ns run near 4 GHz before the final sizing, the period moved from 248.6 to 250.6 ps over the first 3 ns, so a bench that skips two cycles read the frequency 0.3% high.

The bench then ran the middle band once for 12 cycles, took the tail's mean voltage from it, and held the tail at that level in the `.ic` of every later run. The first period was then within 0.02% of the settled one. Since `ibias` comes from the bias block, the settling run starts the bias with its enable as the loop deck does, runs 40 cycles, and every later run starts the tail, `ibias` and every node of the bias block at their mean levels over the last five cycles, with the enable held high. A loop deck that starts the DCO from an operating point will see the same drift unless it does the same.

An earlier bench started the transient with `uic`. The `ibias` node then charged the mirror gate from zero through 20 uA, and the frequency was still moving after 4 ns.
