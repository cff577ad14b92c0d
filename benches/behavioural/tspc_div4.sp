.subckt tspc_div4 vdd vss clk out
.model div4_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model div4_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=40p t_fall=40p)
.model div4_dff d_dff(clk_delay=20p rise_delay=20p fall_delay=20p ic=0)
aclk [clk] [dclk] div4_adc
a1 q1b dclk NULL NULL q1 q1b div4_dff
a2 q2b q1b NULL NULL q2 q2b div4_dff
aout [q2] [out] div4_dac
.ends tspc_div4
