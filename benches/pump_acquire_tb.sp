Charge pump under long up and dn pulses
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include cells/pfd.sp
.include cells/charge_pump.sp
.include cells/loop_filter.sp
.include cells/bias.sp

.option method=trap
.param vstart=0.6 rate=0
.csparam vdd_val={vdd}

* PFD, PUMP AND FILTER
* The zero-volt source meters the pump current into the filter. Each loop has its own bias cell, so Icp
* follows the corner as it does in the chip.
.subckt pump_loop vdd vss ref fb en rate vcp
xbias vdd vss vdd ibn_vco ibn_cml icp_ref ipfd vss bias
xloadvco ibn_vco ibn_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml ibn_cml ibn_cml vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfd vdd vss ref fb up upb dn dnb ipfd pfd
xcp vdd vss up upb dn dnb icp_ref en rate pump_out charge_pump
vmeter pump_out vcp 0
xfilter vdd vss vcp vctrl vss loop_filter
cvar vctrl vss 0.29p $ smallest varactor load over the landing ranges, the worst case for tracking
.ends pump_loop

* SUPPLY, ENABLE AND RATE
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vrate rate 0 {rate*vdd}

* CLOCKS
* 200 MHz with 50 ps edges through 100 ohm. ref leads fb by 1 ns in the up loop and lags it in the dn loop.
vref ref_source 0 pulse(0 {vdd} 6.0n 50p 50p 2.45n 5n)
vfblate fb_late_source 0 pulse(0 {vdd} 7.0n 50p 50p 2.45n 5n)
vfbearly fb_early_source 0 pulse(0 {vdd} 5.0n 50p 50p 2.45n 5n)
rref ref_source ref 100
rfblate fb_late_source fb_late 100
rfbearly fb_early_source fb_early 100
rref0 ref_source ref_lock 100

* LOOPS
xup vdd 0 ref fb_late en rate vcp_up pump_loop
xdn vdd 0 ref fb_early en rate vcp_dn pump_loop
xlock vdd 0 ref ref_lock en rate vcp_lock pump_loop

* PFD IDLE, FILTER AT THE START POINT
.nodeset v(xup.xpfd.q_ref)=0 v(xup.xpfd.q_fb)=0 v(xup.xpfd.rst)=0
.nodeset v(xdn.xpfd.q_ref)=0 v(xdn.xpfd.q_fb)=0 v(xdn.xpfd.rst)=0
.nodeset v(xlock.xpfd.q_ref)=0 v(xlock.xpfd.q_fb)=0 v(xlock.xpfd.rst)=0
.ic v(vcp_up)={vstart} v(xup.xfilter.c1top)={vstart} v(xup.vctrl)={vstart}
.ic v(vcp_dn)={vstart} v(xdn.xfilter.c1top)={vstart} v(xdn.vctrl)={vstart}
.ic v(vcp_lock)={vstart} v(xlock.xfilter.c1top)={vstart} v(xlock.vctrl)={vstart}

.save v(vcp_up) v(vcp_dn) v(vcp_lock) i(v.xup.vmeter) i(v.xdn.vmeter) i(v.xlock.vmeter)
.save v(xup.xcp.dummy) v(xup.xcp.replica) v(xup.xcp.gate_up) v(xup.xcp.com_up) v(xup.xcp.com_dn)
.save v(xdn.xcp.dummy) v(xdn.xcp.replica) v(xdn.xcp.gate_up) v(xdn.xcp.com_up) v(xdn.xcp.com_dn)
.save v(xlock.xcp.dummy) v(xlock.xcp.replica) v(xlock.xcp.gate_up)

.control
set num_threads=1
tran 5p 106n 0 20p

* Charge into the filter in each 5 ns cycle, against Icp over the 1 ns lead. The dummy error is
* taken both as the cycle mean and as the largest excursion, pulses included.
let worst_mean = 0
let worst_peak = 0
foreach loop up dn
  let dev = v(x{$loop}.xcp.dummy) - v(vcp_{$loop})
  let cycle = 1
  while cycle lt 20
    let t1 = 5.5n + cycle*5n
    let t2 = t1 + 5n
    let charge = 1
    let dummy_mean = 1
    let dev_max = 1
    let dev_min = -1
    meas tran charge integ i(v.x{$loop}.vmeter) from=$&t1 to=$&t2
    meas tran dummy_mean avg dev from=$&t1 to=$&t2
    meas tran dev_max max dev from=$&t1 to=$&t2
    meas tran dev_min min dev from=$&t1 to=$&t2
    meas tran vcp_mean avg v(vcp_{$loop}) from=$&t1 to=$&t2
    meas tran gate_mean avg v(x{$loop}.xcp.gate_up) from=$&t1 to=$&t2
    let charge_fc = charge*1e15
    let dummy_mv = dummy_mean*1e3
    let peak_mv = max(abs(dev_max), abs(dev_min))*1e3
    echo cycle $loop $&cycle charge_fc $&charge_fc vcp $&vcp_mean dummy_mv $&dummy_mv peak_mv $&peak_mv gate_up $&gate_mean
    let worst_mean = max(worst_mean, abs(dummy_mv))
    let worst_peak = max(worst_peak, peak_mv)
    let cycle = cycle + 1
  end
end
meas tran gate_lock avg v(xlock.xcp.gate_up) from=96n to=101n
meas tran charge_lock integ i(v.xlock.vmeter) from=96n to=101n
let dummy_mean_mv = worst_mean
let dummy_peak_mv = worst_peak
print dummy_mean_mv dummy_peak_mv
.endc
.end
