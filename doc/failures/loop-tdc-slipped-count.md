# Slipped TDC count in the offset at lock

In the first loop run at ss the running sum of the TDC words grew by about 0.9 LSB a cycle to 30 LSB, against a limit of 2, while tt, ff and tt with doubled wire loads stayed between 0.84 and 1.42 LSB.

Cause: one of the 23 paced conversions that give the feedback-first offset at lock read 30 for a pin interval of -9.4 ps, where 14 was due. The TDC count rose by two while the ring passed from position 15 to 0 once and kept the extra count, so that one word was 16 LSB long. The offset is the slope of a line through the running sum of the paced words, and the one long word put 15 ps on it (249.4 ps against 234.3 ps), which every loop word then carried.

Fix: the measurement counts the paced words that lie a whole turn from the median of word times LSB less the interval, takes the turns off before the slope, and prints the count as `tdc_paced_turns`. A slip in the loop run itself still shows in the loop's running sum. With the slip taken off, the same ss table gives a running sum of 1.90 LSB (schematic, reanalysis of the ss run). The slipped count itself is a fault of the TDC counter and stands in the TDC note.
