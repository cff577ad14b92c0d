.subckt charge_pump vdd vss up upb dn dnb icp_ref en rate vcp
rref icp_ref vss 30k
bpump vss vcp i={200u*(1+0.05*(v(rate)>0.6))*(v(en)>0.6)*(0.5*(1+tanh(20*(v(up)-0.6)))-0.5*(1+tanh(20*(v(dn)-0.6))))}
.ends charge_pump
