.subckt bias vdd vss en ibn_vco ibn_cml icp_ref ipfd imon
gvco vdd ibn_vco value={100u*(1+tanh(20*(v(en)-0.5*v(vdd))))/2}
gcml vdd ibn_cml value={100u*(1+tanh(20*(v(en)-0.5*v(vdd))))/2}
gpump vdd icp_ref value={20u*v(vdd)/1.2*(1+tanh(20*(v(en)-0.5*v(vdd))))/2}
gpfd vdd ipfd value={20u*v(vdd)/1.2*(1+tanh(20*(v(en)-0.5*v(vdd))))/2}
gmon vdd imon value={20u*v(vdd)/1.2*(1+tanh(20*(v(en)-0.5*v(vdd))))/2}
.ends bias
