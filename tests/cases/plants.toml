# Plant figures for the logic bench: band 0 fine 0 and band 255 fine 63 (GHz), the fine LSB at
# 4 GHz (MHz) and the TDC LSB (ps). The corner sets are the schematic block benches' figures; the
# others reach about 20% beyond them on the gains and the range ends.

[tt]
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45

[ss_wire2x]
about = "ss with doubled wire loads; the TDC LSB there is an estimate"
f_band0_ghz = 1.843
f_band255_ghz = 4.552
fine_lsb_mhz = 0.703
tdc_lsb_ps = 21.0

[ff]
f_band0_ghz = 2.375
f_band255_ghz = 8.236
fine_lsb_mhz = 0.591
tdc_lsb_ps = 8.85

[gain_low]
about = "ss range, fine LSB 0.8 times ff's, TDC LSB 1.2 times ss with doubled wire loads"
f_band0_ghz = 1.843
f_band255_ghz = 4.552
fine_lsb_mhz = 0.473
tdc_lsb_ps = 25.2

[gain_high]
about = "ff range, fine LSB 1.2 times ss's, TDC LSB 0.8 times ff's"
f_band0_ghz = 2.375
f_band255_ghz = 8.236
fine_lsb_mhz = 0.844
tdc_lsb_ps = 7.08

[range_narrow]
about = "band 0 at 1.2 times ff's, band 255 at 0.9 times ss's"
f_band0_ghz = 2.85
f_band255_ghz = 4.10
fine_lsb_mhz = 0.703
tdc_lsb_ps = 15.8

[range_wide]
about = "band 0 at 0.8 times tt's, band 255 at 1.2 times ff's"
f_band0_ghz = 1.754
f_band255_ghz = 9.88
fine_lsb_mhz = 0.591
tdc_lsb_ps = 8.85

# PLANTS THAT CANNOT BE CALIBRATED
[tt_fine_reversed]
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
fine_sign = -1

[top_short]
about = "no band reaches 4.0 GHz"
f_band0_ghz = 2.192
f_band255_ghz = 3.80
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45

[bottom_high]
about = "no band comes down to 3.0 GHz"
f_band0_ghz = 3.20
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45

[tt_dead]
about = "a ring that never starts"
f_band0_ghz = 2.192
f_band255_ghz = 6.226
fine_lsb_mhz = 0.607
tdc_lsb_ps = 11.45
starts = false
