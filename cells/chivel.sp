.subckt chivel vdd vss ref en_bias en_vco en_pump preset band3 band2 band1 band0 rate
+ clk0 clk90 clk180 clk270 ref4 fb4 fb2 vctrl wide clear

* BIAS
xbias vdd vss en_bias ibn_vco ibn_cml icp_ref ipfd imon bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb ipfd pfd
xmonitor vdd vss up dn clear wide imon phase_monitor
xdummyupb vdd vss upb phase_monitor_dummy $ matches the monitor's buffer on up
xdummydnb vdd vss dnb phase_monitor_dummy $ matches the monitor's buffer on dn
xpump vdd vss up upb dn dnb icp_ref en_pump rate vcp charge_pump
xfilter vdd vss vcp vctrl preset loop_filter

* OSCILLATOR
xvco vdd vss vctrl band3 band2 band1 band0 en_vco ibn_vco outp outn vco
xcoil outp outn vss coil

* QUADRATURE DIVIDER AND CLOCK BUFFERS
xdiv2 vdd vss outp outn ibn_cml ip in qp qn cml_div2
xclk0 vdd vss ip in clk0 clk180 cml2cmos
xclk90 vdd vss qp qn clk90 clk270 cml2cmos
xclkfb vdd vss ip in clk_fb cml2cmos_feedback
xdummy vdd vss qp qn cml2cmos_dummy $ matches the input of xclkfb so that I and Q carry equal loads

* FEEDBACK AND LOGIC CLOCKS
xdiv16 vdd vss clk_fb fb tspc_div16
xdiv4ref vdd vss ref ref2 ref4 tspc_div4
xdiv4fb vdd vss fb fb2 fb4 tspc_div4

* ESTIMATED WIRE LOADS
cwire_fb fb vss 10f $ estimate, divider to PFD across the macro
cwire_clkfb clk_fb vss 5f $ estimate
cwire_vctrl vctrl vss 5f $ estimate, filter to varactor
cwire_ref ref vss 10f $ estimate, reference pin to PFD
cload_ref2 ref2 vss 50f $ matches the feedback counters on fb2
.ends chivel
