.subckt vco vdd vss vctrl band3 band2 band1 band0 en ibias outp outn
.param f0=5.8e9 step=0.011 ko=480e6 vmid=0.6 amp=0.5
rbias ibias vss 5k
bcode code vss v={8*(v(band3)>0.6)+4*(v(band2)>0.6)+2*(v(band1)>0.6)+(v(band0)>0.6)}
bfreq freq vss v={(f0*pow(1+step, v(code)) + ko*(v(vctrl)-vmid))/1e9}
* phase in cycles, integrated on a 1 nF node by a current of f/1e9
gphase vss phase value={v(freq)*(time>0)}
cphase phase vss 1n
rphase phase vss 1e12
bp outp vss v={0.5*v(vdd) + amp*sin(2*3.141592653589793*v(phase))*(v(en)>0.6)}
bn outn vss v={0.5*v(vdd) - amp*sin(2*3.141592653589793*v(phase))*(v(en)>0.6)}
.ends vco
