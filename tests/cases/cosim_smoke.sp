* d_cosim smoke test of adpll_cosim under Icarus

* BRIDGES
.model tobits adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15
+ t_rise=20p t_fall=20p
.model cosim d_cosim simulation="ivlng" sim_args=["adpll.vvp"] delay=1p

* SOURCES
* por is high at time 0 so that the codes and the divider setting are defined from the
* start. Without it they stay unknown (0.35 V at the bridges) until the reset synchroniser.
Vclk clk_src 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
Vrst rst_src 0 pwl(0 0 1n 0 1.02n 0.7)
Vpor por_src 0 pwl(0 0.7 0.2n 0.7 0.22n 0)
Vtdc tdc_src 0 0.7
Rclk clk_src clk_dig 2k
Rrst rst_src rst_n 2k
Rpor por_src por 2k
Rtdc tdc_src tdc_flag 2k
Cclk clk_dig 0 1f
Crst rst_n 0 1f
Cpor por 0 1f
Ctdc tdc_flag 0 1f

* LOGIC
Ain [clk_dig rst_n por tdc_flag tdc_flag tdc_flag] [d_clk_dig d_rst_n d_por d_ready d_valid d_early]
+ tobits
Atie [ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ] [ d_s3cnt4 d_s3cnt3 d_s3cnt2 d_s3cnt1
+ d_s3cnt0 d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10
+ d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0
+ ] tobits
Alogic [ d_s3cnt4 d_s3cnt3 d_s3cnt2 d_s3cnt1 d_s3cnt0 d_ready d_valid d_early d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7
+ d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_por d_rst_n
+ d_clk_dig ] [ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_err10 d_err9 d_err8 d_err7
+ d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0 d_hold d_lor d_lock d_gate_clr d_gate_en
+ d_bias_en d_s d_psel1 d_psel0 d_fine63 d_fine62 d_fine61 d_fine60 d_fine59 d_fine58 d_fine57
+ d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48 d_fine47
+ d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37
+ d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27
+ d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17
+ d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6
+ d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_band7 d_band6 d_band5 d_band4 d_band3
+ d_band2 d_band1 d_band0 ] cosim

* LOADS
Aout [d_bias_en d_lock d_gate_en d_code3 d_fine40 d_band7] [bias_en lock gate_en code3 fine40 band7]
+ toanalog
Rbias bias_en 0 1meg
Rlock lock 0 1meg
Rgate gate_en 0 1meg
Rcode code3 0 1meg
Rfine fine40 0 1meg
Rband band7 0 1meg

* MEASURES
.control
tran 5p 30n
meas tran bias_rise_s when v(bias_en)=0.35 rise=1
meas tran lock_rise_s when v(lock)=0.35 rise=1
meas tran gate_rise_s when v(gate_en)=0.35 rise=1
meas tran code3_rise_s when v(code3)=0.35 rise=1
meas tran fine40_rise_s when v(fine40)=0.35 rise=1
meas tran band7_v find v(band7) at=25n
echo DECK DONE
.endc
.end
