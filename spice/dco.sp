.subckt dco band0 band1 band2 band3 band4 band5 band6 band7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ ibias ck_p ck_n vdd vss

* RING
Xstage0 ck_n ck_p ring0 ring4 tail vdd vss dco_stage   ; twist closes the four stages
Xstage1 ring0 ring4 ring1 ring5 tail vdd vss dco_stage
Xstage2 ring1 ring5 ring2 ring6 tail vdd vss dco_stage
Xstage3 ring2 ring6 ck_p ck_n tail vdd vss dco_stage

* STARVING TAIL
Xbias ibias tail vss dco_bias   ; tail 50 to 92 mV over corners at 20 uA

* BAND DRIVERS
* Output stages scale with the line and stage 2 sees line 7's load on every line, so every
* line switches at the same time. A rising line lags a falling one by 40 to 50 ps, so a band
* step adds capacitance before it removes it and the ring never sees the switching bits all off.
Xdriver0 band0 line0 vdd vss dco_driver0
Xdriver1 band1 line1 vdd vss dco_driver1
Xdriver2 band2 line2 vdd vss dco_driver2
Xdriver3 band3 line3 vdd vss dco_driver3
Xdriver4 band4 line4 vdd vss dco_driver4
Xdriver5 band5 line5 vdd vss dco_driver5
Xdriver6 band6 line6 vdd vss dco_driver6
Xdriver7 band7 line7 vdd vss dco_driver7

* BANKS
* fine unit k sits on ring node k mod 8
Xbank0 ring0 line0 line1 line2 line3 line4 line5 line6 line7 fine0 fine8 fine16 fine24 fine32 fine40 fine48 fine56 vss dco_bank
Xbank1 ring1 line0 line1 line2 line3 line4 line5 line6 line7 fine1 fine9 fine17 fine25 fine33 fine41 fine49 fine57 vss dco_bank
Xbank2 ring2 line0 line1 line2 line3 line4 line5 line6 line7 fine2 fine10 fine18 fine26 fine34 fine42 fine50 fine58 vss dco_bank
Xbank3 ck_p line0 line1 line2 line3 line4 line5 line6 line7 fine3 fine11 fine19 fine27 fine35 fine43 fine51 fine59 vss dco_bank
Xbank4 ring4 line0 line1 line2 line3 line4 line5 line6 line7 fine4 fine12 fine20 fine28 fine36 fine44 fine52 fine60 vss dco_bank
Xbank5 ring5 line0 line1 line2 line3 line4 line5 line6 line7 fine5 fine13 fine21 fine29 fine37 fine45 fine53 fine61 vss dco_bank
Xbank6 ring6 line0 line1 line2 line3 line4 line5 line6 line7 fine6 fine14 fine22 fine30 fine38 fine46 fine54 fine62 vss dco_bank
Xbank7 ck_n line0 line1 line2 line3 line4 line5 line6 line7 fine7 fine15 fine23 fine31 fine39 fine47 fine55 fine63 vss dco_bank

* WIRE LOADS
Cw_ring0 ring0 vss {cwire}
Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring4 ring4 vss {cwire}
Cw_ring5 ring5 vss {cwire}
Cw_ring6 ring6 vss {cwire}
Cw_tail tail vss {cwire}
Cw_line0 line0 vss {cwire}
Cw_line1 line1 vss {cwire}
Cw_line2 line2 vss {cwire}
Cw_line3 line3 vss {cwire}
Cw_line4 line4 vss {cwire}
Cw_line5 line5 vss {cwire}
Cw_line6 line6 vss {cwire}
Cw_line7 line7 vss {cwire}
.ends dco
