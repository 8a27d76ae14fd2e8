# Plant figures for the logic bench: band 0 fine 0 and band 255 fine 63 (GHz), the fine LSB at
# 4 GHz (MHz) and the TDC LSB (ps). The corner sets are the schematic block benches' figures; the
# others reach about 20% beyond them on the gains and the range ends.
#
# The TDC timing sets the dead zone and comes from the TDC bench at the plant's corner:
# tdc_edge_to_valid_ps is the later pin edge to valid at most (feedback first, so it holds the
# reference path), tdc_ready_delay_ps is valid to ready, and tdc_clear_to_valid_ps is clear to
# the fall of valid at least, taken as the end of the clear. A plant beyond the corners takes the
# timing of the corner whose TDC LSB it scales (ss for the narrow range), and the plants that
# cannot be calibrated take tt's.

[tt]
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
tdc_edge_to_valid_ps = 257
tdc_ready_delay_ps = 399
tdc_clear_to_valid_ps = 114

[ss_wire2x]
about = "ss with doubled wire loads; the TDC LSB there is an estimate"
f_band0_ghz = 1.843
f_band255_ghz = 4.552
fine_lsb_mhz = 0.703
tdc_lsb_ps = 21.0
tdc_edge_to_valid_ps = 514
tdc_ready_delay_ps = 859
tdc_clear_to_valid_ps = 219

[ff]
f_band0_ghz = 2.375
f_band255_ghz = 8.236
fine_lsb_mhz = 0.591
tdc_lsb_ps = 8.85
tdc_edge_to_valid_ps = 186
tdc_ready_delay_ps = 275
tdc_clear_to_valid_ps = 84

[gain_low]
about = "ss range, fine LSB 0.8 times ff's, TDC LSB 1.2 times ss with doubled wire loads"
f_band0_ghz = 1.843
f_band255_ghz = 4.552
fine_lsb_mhz = 0.473
tdc_lsb_ps = 25.2
tdc_edge_to_valid_ps = 514
tdc_ready_delay_ps = 859
tdc_clear_to_valid_ps = 219

[gain_high]
about = "ff range, fine LSB 1.2 times ss's, TDC LSB 0.8 times ff's"
f_band0_ghz = 2.375
f_band255_ghz = 8.236
fine_lsb_mhz = 0.844
tdc_lsb_ps = 7.08
tdc_edge_to_valid_ps = 186
tdc_ready_delay_ps = 275
tdc_clear_to_valid_ps = 84

[range_narrow]
about = "band 0 at 1.2 times ff's, band 255 at 0.9 times ss's"
f_band0_ghz = 2.85
f_band255_ghz = 4.10
fine_lsb_mhz = 0.703
tdc_lsb_ps = 15.8
tdc_edge_to_valid_ps = 363
tdc_ready_delay_ps = 593
tdc_clear_to_valid_ps = 159

[range_wide]
about = "band 0 at 0.8 times tt's, band 255 at 1.2 times ff's"
f_band0_ghz = 1.754
f_band255_ghz = 9.88
fine_lsb_mhz = 0.591
tdc_lsb_ps = 8.85
tdc_edge_to_valid_ps = 186
tdc_ready_delay_ps = 275
tdc_clear_to_valid_ps = 84

# PLANTS THAT CANNOT BE CALIBRATED

[tt_fine_reversed]
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
fine_sign = -1
tdc_edge_to_valid_ps = 257
tdc_ready_delay_ps = 399
tdc_clear_to_valid_ps = 114

[top_short]
about = "no band reaches 4.0 GHz"
f_band0_ghz = 2.192
f_band255_ghz = 3.80
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
tdc_edge_to_valid_ps = 257
tdc_ready_delay_ps = 399
tdc_clear_to_valid_ps = 114

[bottom_high]
about = "no band comes down to 3.0 GHz"
f_band0_ghz = 3.20
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
tdc_edge_to_valid_ps = 257
tdc_ready_delay_ps = 399
tdc_clear_to_valid_ps = 114

[tt_dead]
about = "a ring that never starts"
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
starts = false
tdc_edge_to_valid_ps = 257
tdc_ready_delay_ps = 399
tdc_clear_to_valid_ps = 114
