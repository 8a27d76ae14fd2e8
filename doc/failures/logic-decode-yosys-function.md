# Decode function not read by Yosys

## Symptom

`test_yosys_reads_the_rtl[read_verilog]` and `test_lock_comes_from_a_flop` failed on the first two-counter decode with a syntax error in rtl/tdc_decode.sv. Icarus and Verilator took the file.

## Cause

Each stop was tested against a counter's edge zone in a small function with a `return` statement, which Yosys's default front end (`read_verilog -sv`) does not parse.

## Fix

The two zone tests are plain continuous assignments on the present and previous position. The flow reads the RTL with the default front end, so a construct that only `read_slang` accepts must stay out of it.
