.subckt bias en ibias vdd vss
Xcore en pb vdd vss bias_core

* OUTPUT MIRROR
* Four 5 uA units give 20 uA into the DCO; add or remove units to move it.
Xunit1 pb ibias vdd bias_mirror
Xunit2 pb ibias vdd bias_mirror
Xunit3 pb ibias vdd bias_mirror
Xunit4 pb ibias vdd bias_mirror

Cw1 pb vss {cwire}
.ends
