* chivel oscillator testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.param band=8
* vctrl points 0, 1, 2 are 0.3 V, vmid and vdd - 0.3 V
* Set vmid to 0.6 for supply pushing at a fixed control voltage.
.param point=1
.param vmid={vdd/2}
.param vc={point==0 ? 0.3 : point==1 ? vmid : vdd-0.3}

.include cells/coil.sp
.include cells/vco.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
ven en 0 {vdd}
ibias vdd ibias 100u

* BAND CODE
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

* OSCILLATOR, COIL AND DIVIDER LOAD
xvco vdd 0 vctrl band3 band2 band1 band0 en ibias outp outn vco
xcoil outp outn 0 coil
* Estimated input of the CML divide-by-2 seen through its coupling capacitor
cldp outp 0 30f
cldn outn 0 30f

* MEASUREMENT AIDS
* The AC current only serves the start-up check and is zero in the transient.
itest outn outp dc 0 ac 1
bdiff diff 0 v=v(outp)-v(outn)

.ic v(outp)=0.62 v(outn)=0.58
.option method=trap

* FIGURES
.meas tran vctrl find v(vctrl) at=1n
.meas tran tcycles trig v(diff) val=0 td=4n rise=1 targ v(diff) val=0 td=4n rise=21
.meas tran freq_ghz param='20/tcycles/1e9'
.meas tran vmax max v(diff) from=5n to=8n
.meas tran vmin min v(diff) from=5n to=8n
.meas tran swing_pk param='(vmax-vmin)/2'
.meas tran idd avg i(vdd) from=5n to=8n
.meas tran idd_ma param='-idd*1e3'

.control
* Start-up margin at the balanced operating point: the pairs' negative
* conductance over the loss conductance left when it is removed.
op
let gm_neg = (@n.xvco.xmn1.nsg13_lv_nmos[gm] + @n.xvco.xmp1.nsg13_lv_pmos[gm])/2
ac lin 1001 4e9 9e9
let ydiff = 1/(v(outp)-v(outn))
let yimag = imag(ydiff)
let yreal = real(ydiff)
meas ac f_small when yimag=0
meas ac g_net find yreal at=f_small
let gm_margin = op1.gm_neg/(op1.gm_neg + g_net)
echo "gm_margin = $&gm_margin"

foreach point 0 1 2
  alterparam point=$point
  reset
  tran 1p 8n 0 3p
end
quit
.endc
.end
