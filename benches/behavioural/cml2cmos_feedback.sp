.subckt cml2cmos_feedback vdd vss inp inn out
bout raw vss v={0.5*v(vdd)*(1+tanh(30*(v(inp)-v(inn))))}
rout raw out 200
cout out vss 10f
.ends cml2cmos_feedback
