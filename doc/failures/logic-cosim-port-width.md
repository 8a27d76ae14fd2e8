# Co-simulation stalls with a wide output vector

## Symptom

The first smoke deck gave `adpll_cosim` a single 98-bit output vector. ngspice never left time 0 and used a full core until it was stopped. The same design ran to its end in plain vvp, and a small module with a few output bits ran in ngspice.

## Cause

The Icarus bridge of `d_cosim` (`ivlng`) keeps one 32-bit value and one 32-bit unknown mask for each port. A port wider than 32 bits is not handled. We saw the ngspice thread spinning inside the bridge's `step()` while the Icarus thread waited for its next time advance.

## Fix

The outputs are split into four ports of at most 32 bits (`dout3` to `dout0`), declared from the top bit down. The bridge lists ports in declaration order and each port from its top bit, so the node order of the instance is the same as for one 98-bit vector. The 27-bit input vector is unchanged. The smoke deck and `cosim_map_tb` cover the split.
