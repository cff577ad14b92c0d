PFD reset width and output skew testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include cells/bias.sp
.include cells/pfd.sp
.include cells/charge_pump.sp
.include cells/phase_monitor.sp

.option method=trap
.csparam vdd_val={vdd}

* PFD LOADED AS IN THE CHIP
* The bias cell feeds iref and the pump reference, so the reset delay sees its own corner current.
* The monitor's clear is held low, as in the loop bench, because only its input buffers load up and dn.
.subckt front vdd vss ref fb vcp
xbias vdd vss vdd ibn_vco ibn_cml icp_ref ipfd imon bias
xloadvco ibn_vco ibn_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml ibn_cml ibn_cml vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfd vdd vss ref fb up upb dn dnb ipfd pfd
xcp vdd vss up upb dn dnb icp_ref vdd vss vcp charge_pump
xmonitor vdd vss up dn vss wide imon phase_monitor
cwide wide vss 50f
xdummyupb vdd vss upb phase_monitor_dummy
xdummydnb vdd vss dnb phase_monitor_dummy
.ends front

* SUPPLIES
vdd vdd 0 {vdd}
vcp vcp 0 {vdd/2}

* CLOCKS
* 200 MHz with 50 ps edges, each through 100 ohm. The late pair starts 300 ps after the other.
vref0 ref_on 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vfb0 fb_on 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vref300 ref_late 0 pulse(0 {vdd} 1.3n 50p 50p 2.45n 5n)
vfb300 fb_late 0 pulse(0 {vdd} 1.3n 50p 50p 2.45n 5n)

* REF LEADING, LAGGING AND ALIGNED
xlead vdd 0 rlead flead vcp front
rrlead ref_on rlead 100
rflead fb_late flead 100
xlag vdd 0 rlag flag vcp front
rrlag ref_late rlag 100
rflag fb_on flag 100
xlock vdd 0 rlock flock vcp front
rrlock ref_on rlock 100
rflock fb_on flock 100

.nodeset v(xlead.xpfd.q_ref)=0 v(xlead.xpfd.q_fb)=0
.nodeset v(xlag.xpfd.q_ref)=0 v(xlag.xpfd.q_fb)=0
.nodeset v(xlock.xpfd.q_ref)=0 v(xlock.xpfd.q_fb)=0

.control
set num_threads=1
let half = vdd_val/2
tran 1p 12n 0 2p

* Reset width is the pulse of the later output
meas tran reset_dn trig v(xlead.dn) val=$&half rise=1 td=10.5n targ v(xlead.dn) val=$&half fall=1 td=10.5n
meas tran reset_up trig v(xlag.up) val=$&half rise=1 td=10.5n targ v(xlag.up) val=$&half fall=1 td=10.5n
let reset_up_ps = reset_up*1e12
let reset_dn_ps = reset_dn*1e12
print reset_up_ps reset_dn_ps

* Overlap with aligned inputs
meas tran lock_upr when v(xlock.up)=$&half rise=1 td=10.5n
meas tran lock_dnr when v(xlock.dn)=$&half rise=1 td=10.5n
meas tran lock_upf when v(xlock.up)=$&half fall=1 td=10.5n
meas tran lock_dnf when v(xlock.dn)=$&half fall=1 td=10.5n
let overlap_lock_ps = (min(lock_upf, lock_dnf) - max(lock_upr, lock_dnr))*1e12
print overlap_lock_ps

* Complementary skew, positive when the complement is late
meas tran t_upr when v(xlead.up)=$&half rise=1 td=10.5n
meas tran t_upbf when v(xlead.upb)=$&half fall=1 td=10.5n
meas tran t_upf when v(xlead.up)=$&half fall=1 td=10.5n
meas tran t_upbr when v(xlead.upb)=$&half rise=1 td=10.5n
meas tran t_dnr when v(xlag.dn)=$&half rise=1 td=10.5n
meas tran t_dnbf when v(xlag.dnb)=$&half fall=1 td=10.5n
meas tran t_dnf when v(xlag.dn)=$&half fall=1 td=10.5n
meas tran t_dnbr when v(xlag.dnb)=$&half rise=1 td=10.5n
let skew_up_rise_ps = (t_upbf - t_upr)*1e12
let skew_up_fall_ps = (t_upbr - t_upf)*1e12
let skew_dn_rise_ps = (t_dnbf - t_dnr)*1e12
let skew_dn_fall_ps = (t_dnbr - t_dnf)*1e12
print skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps
.endc
.end
