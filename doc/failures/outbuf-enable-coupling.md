# Enable edge moving the output clock

## Symptom

With the first flop's input clocked inverter built in the usual order, clock devices next to the output, the main run's shortest pulse fell from 49.95% to 49.62% at tt. A low pulse 0.7 ps short came at each disable, while the duty elsewhere was 50.1%.

## Cause

While the master is open, the 6-fin and 4-fin clock devices are on, and their channels join the master node to the inner nodes of the stack. An `en` edge swings those nodes rail to rail, and the gate capacitance of the clock devices couples the swing onto `ck` and `ckb`, whose edges drive the output NAND.

## Fix

The clock devices sit at the rails and the `en` devices next to the master node. An on clock device then holds its inner node at the rail, so an `en` edge moves only the master node, and the low pulse at tt is now 0.2 ps short (49.81%). The inner node now hangs on the master node while it regenerates. At the bisected point this cost 12 ps of resolve time at tt (60.6 ps against 48.2 ps), and at ss with doubled wire loads the time constant rose from about 3.9 ps, in a bisection of 18 halvings, to 6.1 ps. The second sample waits a whole period, so we kept the quieter clocks.
