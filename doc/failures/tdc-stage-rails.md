# Held ring phase lost through shared stage rails

## Symptom

In the stopping-point sweep at tt the running sum of the word error wandered by 3 LSB, and after long conversions (1.0 and 1.9 ns) the register held phase codes that are not Johnson codes. After the ring stopped, both outputs of the stage in transition settled near 0.55 V within 50 ps.

## Cause

Each stage had one header and one footer shared by both halves and their cross-coupled pair. With the switches off, a node in mid-transition was tied to its complement through two conducting devices on the same floating rail, so the pair averaged to one voltage and the stored phase was lost. The error depends on where the ring stops, so it is not shaped.

## Fix

Every half of a stage has its own header and footer. The two outputs of a stage now meet only at gates, and a stopped half can share charge only with its own small rail nodes. This costs 16 devices.
