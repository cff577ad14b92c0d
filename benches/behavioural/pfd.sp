.subckt pfd vdd vss ref fb up upb dn dnb iref
riref iref vss 20k $ sinks the reference current at about the diode voltage
.model pfd_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=20p t_fall=20p)
.model pfd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pfd_and d_and(rise_delay=130p fall_delay=10p input_load=1e-15)
.model pfd_one d_pullup(load=1e-15)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
aref [ref fb] [dref dfb] pfd_adc
aone one pfd_one
aup one dref NULL reset dup NULL pfd_dff
adn one dfb NULL reset ddn NULL pfd_dff
areset [dup ddn] reset pfd_and
aupb dup dupb pfd_inv
adnb ddn ddnb pfd_inv
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.ends pfd
