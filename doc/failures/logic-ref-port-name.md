# Reference port named after a keyword

## Symptom

With the reference input declared as `ref`, Verilator and Icarus both stopped with a syntax error at the port list of `adpll_logic`.

## Cause

`ref` is a SystemVerilog keyword (the direction of an argument passed by reference), so it cannot name a port. The same holds for `inside`, which was first used for a flag in `lock_monitor`.

## Fix

The reference clock input is `ref_clk` in `adpll_logic` and `ref_monitor`, and the flag is `in_window`. A testbench or a co-simulation wrapper connects the reference to `ref_clk`.
