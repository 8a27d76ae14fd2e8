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
