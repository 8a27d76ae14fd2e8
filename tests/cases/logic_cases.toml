# Cases of the logic bench, in the order they run. Every case starts from power-on.

[[case]]
name = "reset"
kind = "reset"
plant = "tt"
n = 16

# COLD START

[[case]]
name = "cold_tt_n12"
kind = "cold"
plant = "tt"
n = 12

[[case]]
name = "cold_tt_n13"
kind = "cold"
plant = "tt"
n = 13

[[case]]
name = "cold_tt_n14"
kind = "cold"
plant = "tt"
n = 14

[[case]]
name = "cold_tt_n15"
kind = "cold"
plant = "tt"
n = 15

[[case]]
name = "cold_tt_n16"
kind = "cold"
plant = "tt"
n = 16

[[case]]
name = "cold_ss_wire2x_n12"
kind = "cold"
plant = "ss_wire2x"
n = 12

[[case]]
name = "cold_ss_wire2x_n16"
kind = "cold"
plant = "ss_wire2x"
n = 16

[[case]]
name = "cold_ff_n12"
kind = "cold"
plant = "ff"
n = 12

[[case]]
name = "cold_ff_n16"
kind = "cold"
plant = "ff"
n = 16

[[case]]
name = "cold_range_narrow_n12"
kind = "cold"
plant = "range_narrow"
n = 12

[[case]]
name = "cold_range_narrow_n16"
kind = "cold"
plant = "range_narrow"
n = 16

[[case]]
name = "cold_range_wide_n12"
kind = "cold"
plant = "range_wide"
n = 12

[[case]]
name = "cold_range_wide_n16"
kind = "cold"
plant = "range_wide"
n = 16

[[case]]
name = "cold_gain_low_n12"
kind = "cold"
plant = "gain_low"
n = 12

[[case]]
name = "cold_gain_high_n16"
kind = "cold"
plant = "gain_high"
n = 16

# BAND SEARCH FROM REFERENCE PHASES OVER ONE PERIOD

[[case]]
name = "search_ff_n12_phase0"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.0
ring_start = 0.37

[[case]]
name = "search_ff_n12_phase1"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.125
ring_start = 0.6599999999999999

[[case]]
name = "search_ff_n12_phase2"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.25
ring_start = 0.95

[[case]]
name = "search_ff_n12_phase3"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.375
ring_start = 1.2399999999999998

[[case]]
name = "search_ff_n12_phase4"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.5
ring_start = 1.5299999999999998

[[case]]
name = "search_ff_n12_phase5"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.625
ring_start = 1.8199999999999998

[[case]]
name = "search_ff_n12_phase6"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.75
ring_start = 2.11

[[case]]
name = "search_ff_n12_phase7"
kind = "cold"
plant = "ff"
n = 12
ref_phase = 0.875
ring_start = 2.4

# BAND SEARCH FROM REFERENCE PHASES 0.25 NS APART
# Each stops at ACQUIRE. The step is finer than the dead zone at ss with doubled wire loads
# (1.30 ns) and at ff (0.42 ns), so some start leaves a window with no usable pair.

[[case]]
name = "search_ss_wire2x_n12_phase00"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.0
ring_start = 0.37

[[case]]
name = "search_ss_wire2x_n12_phase01"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.0625
ring_start = 0.66

[[case]]
name = "search_ss_wire2x_n12_phase02"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.125
ring_start = 0.95

[[case]]
name = "search_ss_wire2x_n12_phase03"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.1875
ring_start = 1.24

[[case]]
name = "search_ss_wire2x_n12_phase04"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.25
ring_start = 1.53

[[case]]
name = "search_ss_wire2x_n12_phase05"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.3125
ring_start = 1.82

[[case]]
name = "search_ss_wire2x_n12_phase06"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.375
ring_start = 2.11

[[case]]
name = "search_ss_wire2x_n12_phase07"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.4375
ring_start = 2.4

[[case]]
name = "search_ss_wire2x_n12_phase08"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.5
ring_start = 2.69

[[case]]
name = "search_ss_wire2x_n12_phase09"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.5625
ring_start = 2.98

[[case]]
name = "search_ss_wire2x_n12_phase10"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.625
ring_start = 3.27

[[case]]
name = "search_ss_wire2x_n12_phase11"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.6875
ring_start = 3.56

[[case]]
name = "search_ss_wire2x_n12_phase12"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.75
ring_start = 3.85

[[case]]
name = "search_ss_wire2x_n12_phase13"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.8125
ring_start = 4.14

[[case]]
name = "search_ss_wire2x_n12_phase14"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.875
ring_start = 4.43

[[case]]
name = "search_ss_wire2x_n12_phase15"
kind = "search"
plant = "ss_wire2x"
n = 12
ref_phase = 0.9375
ring_start = 4.72

[[case]]
name = "search_ss_wire2x_n16_phase00"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.0
ring_start = 0.37

[[case]]
name = "search_ss_wire2x_n16_phase01"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.0625
ring_start = 0.66

[[case]]
name = "search_ss_wire2x_n16_phase02"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.125
ring_start = 0.95

[[case]]
name = "search_ss_wire2x_n16_phase03"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.1875
ring_start = 1.24

[[case]]
name = "search_ss_wire2x_n16_phase04"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.25
ring_start = 1.53

[[case]]
name = "search_ss_wire2x_n16_phase05"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.3125
ring_start = 1.82

[[case]]
name = "search_ss_wire2x_n16_phase06"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.375
ring_start = 2.11

[[case]]
name = "search_ss_wire2x_n16_phase07"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.4375
ring_start = 2.4

[[case]]
name = "search_ss_wire2x_n16_phase08"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.5
ring_start = 2.69

[[case]]
name = "search_ss_wire2x_n16_phase09"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.5625
ring_start = 2.98

[[case]]
name = "search_ss_wire2x_n16_phase10"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.625
ring_start = 3.27

[[case]]
name = "search_ss_wire2x_n16_phase11"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.6875
ring_start = 3.56

[[case]]
name = "search_ss_wire2x_n16_phase12"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.75
ring_start = 3.85

[[case]]
name = "search_ss_wire2x_n16_phase13"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.8125
ring_start = 4.14

[[case]]
name = "search_ss_wire2x_n16_phase14"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.875
ring_start = 4.43

[[case]]
name = "search_ss_wire2x_n16_phase15"
kind = "search"
plant = "ss_wire2x"
n = 16
ref_phase = 0.9375
ring_start = 4.72

[[case]]
name = "search_ff_n12_phase00"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.0
ring_start = 0.37

[[case]]
name = "search_ff_n12_phase01"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.0625
ring_start = 0.66

[[case]]
name = "search_ff_n12_phase02"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.125
ring_start = 0.95

[[case]]
name = "search_ff_n12_phase03"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.1875
ring_start = 1.24

[[case]]
name = "search_ff_n12_phase04"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.25
ring_start = 1.53

[[case]]
name = "search_ff_n12_phase05"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.3125
ring_start = 1.82

[[case]]
name = "search_ff_n12_phase06"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.375
ring_start = 2.11

[[case]]
name = "search_ff_n12_phase07"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.4375
ring_start = 2.4

[[case]]
name = "search_ff_n12_phase08"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.5
ring_start = 2.69

[[case]]
name = "search_ff_n12_phase09"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.5625
ring_start = 2.98

[[case]]
name = "search_ff_n12_phase10"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.625
ring_start = 3.27

[[case]]
name = "search_ff_n12_phase11"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.6875
ring_start = 3.56

[[case]]
name = "search_ff_n12_phase12"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.75
ring_start = 3.85

[[case]]
name = "search_ff_n12_phase13"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.8125
ring_start = 4.14

[[case]]
name = "search_ff_n12_phase14"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.875
ring_start = 4.43

[[case]]
name = "search_ff_n12_phase15"
kind = "search"
plant = "ff"
n = 12
ref_phase = 0.9375
ring_start = 4.72

[[case]]
name = "search_ff_n16_phase00"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.0
ring_start = 0.37

[[case]]
name = "search_ff_n16_phase01"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.0625
ring_start = 0.66

[[case]]
name = "search_ff_n16_phase02"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.125
ring_start = 0.95

[[case]]
name = "search_ff_n16_phase03"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.1875
ring_start = 1.24

[[case]]
name = "search_ff_n16_phase04"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.25
ring_start = 1.53

[[case]]
name = "search_ff_n16_phase05"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.3125
ring_start = 1.82

[[case]]
name = "search_ff_n16_phase06"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.375
ring_start = 2.11

[[case]]
name = "search_ff_n16_phase07"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.4375
ring_start = 2.4

[[case]]
name = "search_ff_n16_phase08"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.5
ring_start = 2.69

[[case]]
name = "search_ff_n16_phase09"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.5625
ring_start = 2.98

[[case]]
name = "search_ff_n16_phase10"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.625
ring_start = 3.27

[[case]]
name = "search_ff_n16_phase11"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.6875
ring_start = 3.56

[[case]]
name = "search_ff_n16_phase12"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.75
ring_start = 3.85

[[case]]
name = "search_ff_n16_phase13"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.8125
ring_start = 4.14

[[case]]
name = "search_ff_n16_phase14"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.875
ring_start = 4.43

[[case]]
name = "search_ff_n16_phase15"
kind = "search"
plant = "ff"
n = 16
ref_phase = 0.9375
ring_start = 4.72

# CALIBRATION THAT CANNOT SUCCEED

[[case]]
name = "fail_fine_reversed"
kind = "cal_fail"
plant = "tt_fine_reversed"
n = 14

[[case]]
name = "fail_no_band_high"
kind = "cal_fail"
plant = "top_short"
n = 16

[[case]]
name = "fail_no_band_low"
kind = "cal_fail"
plant = "bottom_high"
n = 12

[[case]]
name = "dco_dead"
kind = "dco_dead"
plant = "tt_dead"
n = 14

# REFERENCE LOSS AND RETURN

[[case]]
name = "ref_lost"
kind = "ref_lost"
plant = "tt"
n = 14
return_phase = 0.3

# the reference moves by 5 LSB one edge before it stops, so the filter takes a large error on
# the edge of the first missing conversion and the code in force differs from the filter's
[[case]]
name = "ref_lost_after_kick"
kind = "ref_lost"
plant = "tt"
n = 14
return_phase = 0.3
kick_lsb = 5.0

[[case]]
name = "hold_return_phase0"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.0

[[case]]
name = "hold_return_phase1"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.125

[[case]]
name = "hold_return_phase2"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.25

[[case]]
name = "hold_return_phase3"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.375

[[case]]
name = "hold_return_phase4"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.5

[[case]]
name = "hold_return_phase5"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.625

[[case]]
name = "hold_return_phase6"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.75

[[case]]
name = "hold_return_phase7"
kind = "hold_return"
plant = "tt"
n = 14
return_phase = 0.875

# RETURN FROM HOLD AFTER A FREQUENCY STEP
# The DCO steps by the offset over 100 ns in HOLD, and the reference returns with its first
# edge return_after_fb_ns after a feedback edge: before the dead zone, early in it, in its
# middle and just after it at tt (0.66 to 0.05 ns before clk_dig).

[[case]]
name = "hold_fast_0p1pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p1pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p1pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p1pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 2.1

[[case]]
name = "hold_fast_0p3pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p3pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p3pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p3pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 2.1

[[case]]
name = "hold_fast_0p6pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.006
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p6pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.006
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p6pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.006
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p6pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.006
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p1pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.001
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p1pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.001
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p1pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.001
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p1pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.001
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p3pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.003
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p3pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.003
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p3pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.003
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p3pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.003
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p6pct_n12_400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.006
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p6pct_n12_1200ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.006
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p6pct_n12_1700ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.006
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p6pct_n12_2100ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = -0.006
return_after_fb_ns = 2.1

[[case]]
name = "hold_fast_0p1pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p1pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p1pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p1pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 2.1

[[case]]
name = "hold_fast_0p3pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p3pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p3pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p3pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 2.1

[[case]]
name = "hold_fast_0p6pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.006
return_after_fb_ns = 0.4

[[case]]
name = "hold_fast_0p6pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.006
return_after_fb_ns = 1.2

[[case]]
name = "hold_fast_0p6pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.006
return_after_fb_ns = 1.7

[[case]]
name = "hold_fast_0p6pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.006
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p1pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.001
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p1pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.001
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p1pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.001
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p1pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.001
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p3pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.003
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p3pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.003
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p3pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.003
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p3pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.003
return_after_fb_ns = 2.1

[[case]]
name = "hold_slow_0p6pct_n16_400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.006
return_after_fb_ns = 0.4

[[case]]
name = "hold_slow_0p6pct_n16_1200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.006
return_after_fb_ns = 1.2

[[case]]
name = "hold_slow_0p6pct_n16_1700ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.006
return_after_fb_ns = 1.7

[[case]]
name = "hold_slow_0p6pct_n16_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.006
return_after_fb_ns = 2.1

# RETURNS AND LOSSES OF THE REVIEW

# a DCO 0.1% fast creeps into the dead zone while HOLD counts the returning edges
[[case]]
name = "hold_fast_0p1pct_n16_phase0p1"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_phase = 0.1

# 0.4% slow needs fine 67 in the held band, so ACQUIRE must step the band
[[case]]
name = "hold_slow_0p4pct_n16"
kind = "hold_return"
plant = "tt"
n = 16
offset = -0.004
return_phase = 0.3

# the 64th returning edge comes 1.35 or 1.40 ns after fb, where the crossing starts as HOLD ends
[[case]]
name = "hold_fast_0p1pct_tt_n16_edge64_1350ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_tt_n16_edge64_1400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.001
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_1350ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_1400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_tt_n12_edge64_1350ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_tt_n12_edge64_1400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.001
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n12_edge64_1350ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n12_edge64_1400ps"
kind = "hold_return"
plant = "tt"
n = 12
offset = 0.003
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_ss_wire2x_n16_edge64_1350ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 16
offset = 0.001
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_ss_wire2x_n16_edge64_1400ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 16
offset = 0.001
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_ss_wire2x_n16_edge64_1350ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 16
offset = 0.003
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_ss_wire2x_n16_edge64_1400ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 16
offset = 0.003
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_ss_wire2x_n12_edge64_1350ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.001
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p1pct_ss_wire2x_n12_edge64_1400ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.001
return_after_fb_ns = 1.4
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_ss_wire2x_n12_edge64_1350ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.003
return_after_fb_ns = 1.35
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_ss_wire2x_n12_edge64_1400ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.003
return_after_fb_ns = 1.4
return_edge = 64

# A crossing with the filter running brings the phase in from about -32 LSB, and the 64th
# returning edge 2.4 or 2.5 ns after fb (0.2 ns at N = 16) sets the walk's residue.
[[case]]
name = "hold_fast_0p8pct_ss_wire2x_n12_edge64_2400ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.008
return_after_fb_ns = 2.4
return_edge = 64

[[case]]
name = "hold_fast_0p8pct_ss_wire2x_n12_edge64_2500ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 12
offset = 0.008
return_after_fb_ns = 2.5
return_edge = 64

[[case]]
name = "hold_fast_0p8pct_ss_wire2x_n16_edge64_200ps"
kind = "hold_return"
plant = "ss_wire2x"
n = 16
offset = 0.008
return_after_fb_ns = 0.2
return_edge = 64

# returns whose walk needs nearly a whole turn of added cycles against a fast DCO
[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3000ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.0
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.1
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3200ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.2
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3300ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.3
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3400ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.4
return_edge = 64

[[case]]
name = "hold_fast_0p3pct_tt_n16_edge64_3500ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.003
return_after_fb_ns = 3.5
return_edge = 64

# 1% fast at N = 16 lies inside the re-acquisition's two-band reach
[[case]]
name = "hold_fast_1pct_tt_n16_edge64_3000ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.01
return_after_fb_ns = 3.0
return_edge = 64

# 1% fast with the walk's first word 38 and 55 LSB late, just past its window, so the walk
# goes round a whole turn of added cycles
[[case]]
name = "hold_fast_1pct_tt_n16_edge64_2100ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.01
return_after_fb_ns = 2.1
return_edge = 64

[[case]]
name = "hold_fast_1pct_tt_n16_edge64_1900ps"
kind = "hold_return"
plant = "tt"
n = 16
offset = 0.01
return_after_fb_ns = 1.9
return_edge = 64

# a phase jump sends LOCKED to ACQUIRE, and the reference stops while ACQUIRE runs
[[case]]
name = "unlock_loss_kick40"
kind = "unlock_loss"
plant = "tt"
n = 14
kick_lsb = 40.0
stop_after_periods = 4

[[case]]
name = "unlock_loss_kick60"
kind = "unlock_loss"
plant = "tt"
n = 14
kick_lsb = 60.0
stop_after_periods = 8

[[case]]
name = "unlock_loss_kick80"
kind = "unlock_loss"
plant = "tt"
n = 14
kick_lsb = 80.0
stop_after_periods = 2

[[case]]
name = "unlock_loss_kickminus60"
kind = "unlock_loss"
plant = "tt"
n = 14
kick_lsb = -60.0
stop_after_periods = 4

# the walk after the step passes the window where a live reference leaves valid low
[[case]]
name = "phase_step_early_400ps_n16"
kind = "phase_step"
plant = "tt"
n = 16
kick_ns = -0.4

# the counter slips one turn in LOCKED, so a single word reads 16 LSB high
[[case]]
name = "slip_locked_n16"
kind = "slip"
plant = "tt"
n = 16
slip_lsb = 16

# the 64th returning edge 50 ps after clk_dig, and the reference stopped in the ACQUIRE that
# follows on the first edge that comes within 0.1 ns after a clk_dig rise
[[case]]
name = "reacquire_loss_after_clk"
kind = "reacquire_loss"
plant = "tt"
n = 16
return_after_fb_ns = 2.05
return_edge = 64

# the same with the 64th returning edge 1.8 ns after fb, so that the stop falls in the walk's
# run of consecutive adds
[[case]]
name = "reacquire_loss_in_walk"
kind = "reacquire_loss"
plant = "tt"
n = 16
return_after_fb_ns = 1.8
return_edge = 64

# The same stop with the DCO slow in HOLD (a drift over 100 ns), so that every clk_dig period
# before the flag is longer than a reference period. Each return is placed where the stop
# falls in a period that no add lengthened. At 1.3% and 1.9% slow the drift lies past the
# re-acquisition's reach, so the case makes no third return.
[[case]]
name = "reacquire_loss_slow_1p3pct_n16"
kind = "reacquire_loss"
plant = "tt"
n = 16
offset = -0.013
return_after_fb_ns = 3.4
return_edge = 64
relock = false

[[case]]
name = "reacquire_loss_slow_1p3pct_n12"
kind = "reacquire_loss"
plant = "tt"
n = 12
offset = -0.013
return_after_fb_ns = 2.4
return_edge = 64
relock = false

# 1.9% slow, inside the 2% that the held output may lie from its locked frequency
[[case]]
name = "reacquire_loss_slow_1p9pct_n16"
kind = "reacquire_loss"
plant = "tt"
n = 16
offset = -0.019
return_after_fb_ns = 3.1
return_edge = 64
relock = false

[[case]]
name = "reacquire_loss_slow_1p9pct_n12"
kind = "reacquire_loss"
plant = "tt"
n = 12
offset = -0.019
return_after_fb_ns = 3.2
return_edge = 64
relock = false

# inside the reach, with the third return: 1% slow at N = 16 and 0.8% at N = 12
[[case]]
name = "reacquire_loss_slow_1pct_n16"
kind = "reacquire_loss"
plant = "tt"
n = 16
offset = -0.01
return_after_fb_ns = 2.3
return_edge = 64

[[case]]
name = "reacquire_loss_slow_0p8pct_n12"
kind = "reacquire_loss"
plant = "tt"
n = 12
offset = -0.008
return_after_fb_ns = 2.3
return_edge = 64

# 1.6% slow in HOLD: the held band and two either way with the fine range reach 1.26%
[[case]]
name = "double_timeout_n16"
kind = "double_timeout"
plant = "tt"
n = 16
offset = -0.016
return_phase = 0.3

# DRIFT IN LOCK

[[case]]
name = "drift_up_n16"
kind = "drift"
plant = "tt"
n = 16
drift = 0.01
drift_us = 5.0

[[case]]
name = "drift_down_n13"
kind = "drift"
plant = "tt"
n = 13
drift = -0.01
drift_us = 5.0

# REGISTERS

[[case]]
name = "registers"
kind = "registers"
plant = "tt"
n = 14
n_new = 12

# TWO TDC COUNTERS
# Stops within 0.45 LSB of one counter's edge slip that counter a turn in LOCKED. The decode
# reads the other counter at those stops, so the slips must cost nothing.

[[case]]
name = "edge_slip_stage7_tt_n16"
kind = "edge_slip"
plant = "tt"
n = 16
slip_stage = 7

[[case]]
name = "edge_slip_stage3_tt_n16"
kind = "edge_slip"
plant = "tt"
n = 16
slip_stage = 3

[[case]]
name = "edge_slip_stage7_ss_wire2x_n12"
kind = "edge_slip"
plant = "ss_wire2x"
n = 12
slip_stage = 7

[[case]]
name = "edge_slip_stage3_ff_n12"
kind = "edge_slip"
plant = "ff"
n = 12
slip_stage = 3

# The ring jumps from one counter's edge to the other's, so that no counter qualifies at both
# stops and the word is skipped, three times in the named state.

[[case]]
name = "jump_search_tt_n16"
kind = "jump"
plant = "tt"
n = 16
jump_in = "search"

[[case]]
name = "jump_gain_tt_n16"
kind = "jump"
plant = "tt"
n = 16
jump_in = "gain"

[[case]]
name = "jump_acquire_tt_n16"
kind = "jump"
plant = "tt"
n = 16
jump_in = "acquire"

[[case]]
name = "jump_locked_tt_n16"
kind = "jump"
plant = "tt"
n = 16
jump_in = "locked"

[[case]]
name = "jump_search_ss_wire2x_n12"
kind = "jump"
plant = "ss_wire2x"
n = 12
jump_in = "search"

[[case]]
name = "jump_gain_ff_n12"
kind = "jump"
plant = "ff"
n = 12
jump_in = "gain"

[[case]]
name = "jump_acquire_ss_wire2x_n12"
kind = "jump"
plant = "ss_wire2x"
n = 12
jump_in = "acquire"

[[case]]
name = "jump_locked_ff_n12"
kind = "jump"
plant = "ff"
n = 12
jump_in = "locked"

# The drift of two band steps in LOCKED, with a jump armed every 8 periods, so that skipped
# words fall around the band steps.

[[case]]
name = "drift_up_jumps_n16"
kind = "drift"
plant = "tt"
n = 16
drift = 0.01
drift_us = 5.0
jumps = true

[[case]]
name = "drift_down_jumps_n13"
kind = "drift"
plant = "tt"
n = 13
drift = -0.01
drift_us = 5.0
jumps = true

# The reference moved 1.65 ns later in LOCKED, into the dead zone, and stopped as soon as the
# crossing that follows has begun, so the crossing is under way when the Gray count stops.

[[case]]
name = "stop_in_crossing_tt_n16"
kind = "stop_in_crossing"
plant = "tt"
n = 16
kick_ns = 1.65

[[case]]
name = "stop_in_crossing_tt_n12"
kind = "stop_in_crossing"
plant = "tt"
n = 12
kick_ns = 1.65
