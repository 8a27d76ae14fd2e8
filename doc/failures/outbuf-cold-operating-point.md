# Gate bench operating point at the fast cold corner

At FF, -40 C the first gate bench found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point stopped with "timestep too small". The TSPC flops and the latch have nodes that are held only by charge in one clock phase, and at -40 C their leakage is too small to define a DC solution.

Fix: both gate decks start from zero (`uic`) with `clr` high. The clear sets every storage node within the first clock cycles, and `clr` falls at 1 ns, well before any figure is taken. The power-up deck already started this way with `.ic` on the storage nodes.
