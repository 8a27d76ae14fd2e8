* Behavioural DCO for the settling run, fitted to the DCO bench at the corner
* fband: frequency at the preset band and fine 0 (Hz), kfine: Hz per fine unit,
* kband: relative frequency step per band near the preset band, band_preset: that band

.subckt dco_model band0 band1 band2 band3 band4 band5 band6 band7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ ibias ck_p ck_n vdd vss
+ params: fband=4e9 kfine=1e6 kband=0.005 band_preset=128 phase0=0

* CODES
Bband code_band vss V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)
+ + 32*v(band5) + 64*v(band6) + 128*v(band7)) / v(vdd)
Bfine code_fine vss V = (v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7)
+ + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) + v(fine15)
+ + v(fine16) + v(fine17) + v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) + v(fine23)
+ + v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29) + v(fine30) + v(fine31)
+ + v(fine32) + v(fine33) + v(fine34) + v(fine35) + v(fine36) + v(fine37) + v(fine38) + v(fine39)
+ + v(fine40) + v(fine41) + v(fine42) + v(fine43) + v(fine44) + v(fine45) + v(fine46) + v(fine47)
+ + v(fine48) + v(fine49) + v(fine50) + v(fine51) + v(fine52) + v(fine53) + v(fine54) + v(fine55)
+ + v(fine56) + v(fine57) + v(fine58) + v(fine59) + v(fine60) + v(fine61) + v(fine62) + v(fine63)) / v(vdd)

* PHASE IN CYCLES
* The phase node is linear, so its integration is exact whatever its size.
Gfreq vss phase cur = {fband} * (1 + {kband} * (v(code_band) - {band_preset})) + {kfine} * v(code_fine)
Cphase phase vss 1
.ic v(phase)={phase0}

* OUTPUTS
Bck_p ck_p_ideal vss V = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * v(phase))))
Bck_n ck_n_ideal vss V = v(vdd) / 2 * (1 - tanh(4 * sin(6.283185307 * v(phase))))
Rck_p ck_p_ideal ck_p 500
Rck_n ck_n_ideal ck_n 500

* BIAS LOAD
Rbias ibias vss 20k
.ends dco_model
