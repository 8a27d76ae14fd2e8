* LOGIC
* adpll_cosim in Icarus; every output enters its block through 2 kOhm with 20 ps edges.
* An output the logic has not yet set reads low, so at the operating point every band driver
* sits at a rail.
.model to_bits adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model logic d_cosim simulation="ivlng" sim_args=["$vvp"] delay=1e-12
Vrst rst_src 0 pwl(0 0 $reset_release 0 $reset_edge {vdd})
* A short power-on pulse loads the preset codes into the registers before the first step.
Vpor por_src 0 pwl(0 {vdd} $por_fall 0 $por_edge 0)
Rrst rst_src rst_n 2k
Rpor por_src por 2k
Crst rst_n 0 1f
Cpor por 0 1f
Ain [$inputs] [$digital_inputs] to_bits
Alogic [$digital_inputs] [$digital_outputs] logic
Aout [$digital_driven] [$driven_ideal] to_volts
$output_resistors
