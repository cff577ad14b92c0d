.subckt cml2cmos vdd vss inp inn out outb
bout raw vss v={0.5*v(vdd)*(1+tanh(30*(v(inp)-v(inn))))}
rout raw out 200
cout out vss 10f
boutb rawb vss v={0.5*v(vdd)*(1-tanh(30*(v(inp)-v(inn))))}
routb rawb outb 200
coutb outb vss 10f
.ends cml2cmos
