* chivel oscillator start-up from en with the bias cell
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.14
.temp -40

.param band=0
.param vcp={vdd/2}

.include cells/coil.sp
.include cells/vco.sp
.include cells/bias.sp
.include cells/loop_filter.sp

* SUPPLY, BIAS AND ENABLE
* The bias cell is on from the start, as in the sequencer. en_vco comes from a logic output.
vdd vdd 0 {vdd}
vbiasen bias_en 0 {vdd}
venable enable_source 0 pwl(0 0 5n 0 5.1n {vdd})
renable enable_source en 500
xbias vdd 0 bias_en ibn_vco ibn_cml icp_ref 0 0 bias
xcmlload ibn_cml ibn_cml 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpumpload icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BAND CODE
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

* CONTROL VOLTAGE THROUGH THE FILTER
vtune vcp 0 {vcp}
vpreset preset 0 0
xfilter vdd 0 vcp vctrl preset loop_filter

* OSCILLATOR, COIL AND DIVIDER LOAD
xvco vdd 0 vctrl band3 band2 band1 band0 en ibn_vco outp outn vco
xcoil outp outn 0 coil
cldp outp 0 30f
cldn outn 0 30f
bdiff diff 0 v=v(outp)-v(outn)

* The pairs are symmetric, so a small imbalance is left at t = 0 to seed the start.
* It decays while the tail is off, and the swing grows from what remains.
.ic v(outp)={0.55*vdd+0.02} v(outn)={0.55*vdd-0.02}
.option method=trap

.control
tran 1p 100n 0 3p
meas tran swing_final max v(diff) from=80n to=100n
let level = 0.9*swing_final
meas tran t90 when v(diff)=$&level rise=1
let t90_ns = (t90 - 5e-9)*1e9
meas tran tcycles trig v(diff) val=0 td=80n rise=1 targ v(diff) val=0 td=80n rise=41
let freq_ghz = 40/tcycles/1e9
echo "swing_final = $&swing_final"
echo "t90_after_en_ns = $&t90_ns"
echo "freq_ghz = $&freq_ghz"
quit
.endc
.end
