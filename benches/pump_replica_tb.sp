Charge pump replica loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

* A copy of the cell with a zero-volt source at the amplifier's input, written by make replica-probe,
* so that the cell itself carries no test source.
.include build/pump_replica/charge_pump.sp
.include cells/bias.sp

.option method=trap
.csparam vdd_val={vdd}

* BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibn_vco ibn_cml icp_ref ipfd 0 bias
xloadvco ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml ibn_cml ibn_cml 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadpfd ipfd ipfd 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PUMP, IDLE AND HELD AT VCP
* Both switches rest on dummy, as between pulses in lock. vcp is a source, so the loop
* filter plays no part and the amplifier's second input stays put.
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vrate rate 0 0
vvcp vcp 0 {vdd/2}
xpump vdd 0 up upb dn dnb icp_ref vdd rate vcp charge_pump

.control
let vdd = vdd_val
let points = vector(3)
let points[0] = 0.3
let points[1] = vdd/2
let points[2] = vdd - 0.3

* The test signal is the AC value of the zero-volt source in series with the amplifier input.
* That input is a gate, so the voltage injection reads the loop gain within a few percent.
alter @v.xpump.vrepsense[acmag] = 1

let index = 0
while index lt 3
  let vpoint = points[index]
  alter vvcp dc = $&vpoint
  op
  let gate = v(xpump.gate_up)
  let midpoint_mv = (v(xpump.replica) - v(vcp))*1e3
  set gate = $&gate
  set midpoint_mv = $&midpoint_mv
  ac dec 100 1k 10g
  let gain = -v(xpump.replica)/v(xpump.replica_sense)
  let gain_db = vdb(gain)
  let phase = 180/pi*cph(gain)
  meas ac dc_gain_db find gain_db at=1k
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_at_unity find phase when gain_db=0 fall=1
  meas ac phase_180_hz when phase=-180 fall=1
  let margin_deg = 180 + phase_at_unity
  let unity_mhz = unity_hz/1e6
  meas ac gain_at_180_db find gain_db at=phase_180_hz
  let gain_margin_db = -gain_at_180_db
  echo point $&index vcp $&vpoint gate_up $gate replica_mv $midpoint_mv dc_gain_db $&dc_gain_db unity_mhz $&unity_mhz margin_deg $&margin_deg gain_margin_db $&gain_margin_db
  let index = index + 1
end
.endc
.end
