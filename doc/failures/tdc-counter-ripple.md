# Upper count bits missed at the wrap from 31 to 0

## Symptom

With the register written about 0.13 ns after `valid`, one conversion in the stopping-point sweep at tt read count 24 where 0 was due, and the next read 0. Two words were wrong by a multiple of 16 LSB.

## Cause

The counter ripples, and its toggle flops had 250 nm keepers whose gates loaded every q node. A wrap from 31 to 0 just before the ring stopped had to pass through five slow stages, and bits 3 and 4 had not toggled when the write pulse came.

## Fix

We first shortened the keepers to 80 nm. The counter then never moved, because the stacked one-fin p devices of the master input lost to the keeper and the master node stuck near 0.24 V. The flops now use 150 nm keepers and two-fin p devices in the master input, and a chain of three flops toggles correctly from a 7.1 GHz clock at tt, ss and ff. The write pulse comes about 0.25 ns after `valid`, with `ready` about 0.15 ns later, so a full ripple settles before the write.
