# Reset net used as flop data

## Symptom

Verilator reported SYNCASYNCNET on `rst_n`. The code synchroniser sampled `rst_n` as data, while the reset synchroniser used the same net as an asynchronous clear.

## Cause

A net that is both an asynchronous reset and a synchronous input can be timed in two ways, and the flow would have to treat the data use as an exception.

## Fix

The code synchroniser now samples `reset_sync[0]`, the first flop of the reset synchroniser. Assertion still takes two `clk_dig` edges to reach the code registers and the code moves at the third edge, which `logic_reset_tb` checks. The release is one edge later, so the preset load happens at the fourth edge after `rst_n` rises.
