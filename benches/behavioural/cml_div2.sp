.subckt cml_div2 vdd vss inp inn ibias ip in qp qn
.model div2_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model div2_dac dac_bridge(out_low=0.7 out_high=1.1 out_undef=0.9 input_load=1e-15 t_rise=20p t_fall=20p)
.model div2_dff d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model div2_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
rbias ibias vss 5k
bdiff diff vss v={v(inp)-v(inn)}
aclk [diff] [dclk] div2_adc
aclkb dclk dclkb div2_inv
amaster dqb dclk NULL NULL dq dqb div2_dff
aslave dq dclkb NULL NULL dqq dqqb div2_dff
aout [dq dqb dqq dqqb] [ip in qp qn] div2_dac
.ends cml_div2
