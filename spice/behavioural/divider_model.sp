* Behavioural divider for the settling run: event counters in place of the prescaler and counter
* nratio: N, dig_offset: DCO cycles from fb to the rise of clk_dig, dig_high: its high cycles

.subckt divider_model clk p_sel0 p_sel1 s fb clk_dig vdd vss
+ params: nratio=16 dig_offset=8 dig_high=2 first=0

* INPUT
Aclk [clk] [clk_d] clk_adc
.model clk_adc adc_bridge(in_low={0.35 * 0.7} in_high={0.65 * 0.7} rise_delay=1e-12 fall_delay=1e-12)

* COUNTERS
Afb clk_d fb_d fb_count
.model fb_count d_fdiv(div_factor={nratio} high_cycles={nratio / 2} i_count={first}
+ rise_delay=15e-12 fall_delay=15e-12)
Adig clk_d dig_d dig_count
.model dig_count d_fdiv(div_factor={nratio} high_cycles={dig_high} i_count={first + dig_offset}
+ rise_delay=15e-12 fall_delay=15e-12)

* OUTPUTS
Aout [fb_d dig_d] [fb_ideal dig_ideal] out_dac
.model out_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15e-12 t_fall=15e-12)
Rfb fb_ideal fb 200
Rdig dig_ideal clk_dig 200
.ends divider_model
