# Register latches left unwritten with threshold offsets at ff

## Symptom

The TDC with its second counter was run with ten seeds of 15 mV threshold offsets on every TDC device, at ff with nominal wire loads (the seed part of the TDC bench, 13 conversions a seed, the stopping-point intervals then spread over 24 ps). Five of the ten seeds read bad words: seeds 3, 5, 6, 8 and 10, with up to 8 word pairs off by a turn and up to 8 bad words in a seed. Seed 3 read phase codes such as 10011111, and seed 8 read the stage 3 count as 25, 27, 26, 27 where it advanced by one a conversion. In the words we looked at, every wrong bit held the value of an earlier conversion, and counter bits failed as often as phase bits.

## Cause

A register latch is written by a clocked inverter of stacked 1-fin devices against its 250 nm keeper, and at ff the write pulse from `tdc_pulse` lasts about 33 ps at `write`. Offsets on the stack and the keeper left some latches short of their switching point when the pulse closed, and the keeper then pulled them back. The data had settled long before the pulse opened, so more delay before the write would not have helped.

## Fix

The enable devices of `tdc_latch` (N2 and N3) have 2 fins, and the write pulse comes from its own leaf, `tdc_write_pulse`, whose three delay stages use 100 nm devices in place of 60 nm. The pulse at `write` is then 53 ps wide at ff and 97 ps at ss. The longer pulse would have delayed `ready` by tens of picoseconds, which at ss left under 0.1 ns before the loop bench's clear. The ready chain therefore starts at the first stage of the pulse's delay line and not at its end, and `ready` keeps its old timing. With the fix every one of the ten seeds read clean words at ss and at ff (300 ps of pin intervals a seed). The figures are in the TDC note, section Register write under mismatch.
