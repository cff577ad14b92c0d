.subckt tspc_div16 vdd vss clk out
.model div_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=40p t_fall=40p)
.model div_dff d_dff(clk_delay=20p rise_delay=20p fall_delay=20p ic=0)
aclk [clk] [dclk] div_adc
a1 q1b dclk NULL NULL q1 q1b div_dff
a2 q2b q1b NULL NULL q2 q2b div_dff
a3 q3b q2b NULL NULL q3 q3b div_dff
a4 q4b q3b NULL NULL q4 q4b div_dff
aout [q4] [out] div_dac
.ends tspc_div16
