Loop filter testbench: impedance, preset charging, leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.option method=trap
.include cells/loop_filter.sp

.param cvaractor=0.47p $ varactor load at the typical lock point, read on the landing ramp
.csparam cvaractor={cvaractor}

* SUPPLY AND PRESET
vdd vdd 0 {vdd}
vpresetsrc presetsrc 0 pulse(0 {vdd} 10n 100p 100p 590n 2u)
rpreset presetsrc preset 500 $ logic output impedance

* IMPEDANCE
* A 1 A AC current into vcp, with a 100 Gohm DC path that is negligible above 1 kHz.
xac vdd 0 vcpac vctrlac 0 loop_filter
iac 0 vcpac dc 0 ac 1
rdcac vcpac half 100g
vhalf half 0 {vdd/2}
cvarac vctrlac 0 {cvaractor} $ varactor load

* PRESET FROM 0 V AND FROM VDD
xa vdd 0 vcpa vctrla preset loop_filter
cvara vctrla 0 {cvaractor}
xb vdd 0 vcpb vctrlb preset loop_filter
cvarb vctrlb 0 {cvaractor}
.ic v(vcpa)=0 v(vctrla)=0 v(xa.c1top)=0
.ic v(vcpb)={vdd} v(vctrlb)={vdd} v(xb.c1top)={vdd}

* LEAKAGE WITH PRESET LOW
vddleak vddleak 0 {vdd}
xleaklo vddleak 0 vcplo vctrllo 0 loop_filter
vcplo vcplo 0 0.3
xleakhi vddleak 0 vcphi vctrlhi 0 loop_filter
vcphi vcphi 0 {vdd-0.3}

.control
set wr_singlescale
op
let leak_lo = -i(vcplo)
let leak_hi = -i(vcphi)
let idd_off = -i(vddleak)
print leak_lo leak_hi idd_off

* R and C values from the small-signal response
ac dec 10 1k 1g
let w = 2*pi*real(frequency)
let z = v(vcpac)
let y = 1/z
let c_total = imag(y[0])/w[0]
let x1 = 1/(v(xac.c1top)/z)
let tau1 = imag(x1[30])/w[30]
let x3 = 1/(v(vctrlac)/z)
let tau3 = imag(x3[40])/w[40]
let wk = w[43]
let yk = y[43]
let dr = imag(yk)/wk - c_total
let di = -real(yk)/wk
let u = -j(wk*tau1)/(1 + j(wk*tau1))
let v3 = -j(wk*tau3)/(1 + j(wk*tau3))
let det = real(u)*imag(v3) - imag(u)*real(v3)
let c1_meas = (dr*imag(v3) - di*real(v3))/det
let c3_load = (real(u)*di - imag(u)*dr)/det
let c2_meas = c_total - c1_meas - c3_load
let c3_meas = c3_load - cvaractor
let r1_meas = tau1/c1_meas
let r3_meas = tau3/c3_load
print c1_meas c2_meas c3_meas r1_meas r3_meas

* zero and poles of vctrl/icp, measured and planned
let fz = 1/(2*pi*tau1)
let qa = c2_meas*tau1*tau3
let qb = c2_meas*(tau1 + tau3) + c1_meas*tau3 + c3_load*tau1
let fp2 = (qb - sqrt(qb^2 - 4*qa*c_total))/(2*qa)/(2*pi)
let fp3 = (qb + sqrt(qb^2 - 4*qa*c_total))/(2*qa)/(2*pi)
let pt1 = 4.81k*36p
let pt3 = 8k*(0.2p + cvaractor)
let pc = 36p + 1.5p + 0.2p + cvaractor
let pa = 1.5p*pt1*pt3
let pb = 1.5p*(pt1 + pt3) + 36p*pt3 + (0.2p + cvaractor)*pt1
let fz_plan = 1/(2*pi*pt1)
let fp2_plan = (pb - sqrt(pb^2 - 4*pa*pc))/(2*pa)/(2*pi)
let fp3_plan = (pb + sqrt(pb^2 - 4*pa*pc))/(2*pa)/(2*pi)
print fz fp2 fp3 fz_plan fp2_plan fp3_plan
let zmag_1meg = abs(z[30])
print zmag_1meg

* preset charging, settled within 10 mV
tran 0.2n 800n
meas tran vfinal_a find v(vcpa) at=595n
meas tran vfinal_b find v(vcpb) at=595n
meas tran vpreset_a find v(xa.c1top) at=595n
let target_a = vfinal_a - 0.01
let target_b = vfinal_b + 0.01
meas tran t_up when v(vcpa)=$&target_a rise=last
meas tran t_down when v(vcpb)=$&target_b fall=last
let t_preset_from_0 = t_up - 10.05n
let t_preset_from_vdd = t_down - 10.05n
print t_preset_from_0 t_preset_from_vdd
meas tran idd_preset avg i(vdd) from=500n to=590n
let idd_preset_per_filter = -idd_preset/2
print idd_preset_per_filter
meas tran vafter_a find v(vcpa) at=700n
meas tran vafter_b find v(vcpb) at=700n
let release_step_a = vafter_a - vfinal_a
let release_step_b = vafter_b - vfinal_b
print release_step_a release_step_b
.endc

.end
