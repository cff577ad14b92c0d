PFD and charge pump testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include cells/pfd.sp
.include cells/charge_pump.sp
.include cells/bias.sp

.option method=trap
.csparam vdd_val={vdd}

* Window points given at 1.14 V and scaled to the supply
.param vlow={0.35*vdd/1.14} vmid={vdd/2} vhigh={0.79*vdd/1.14}

* BIAS CELL WITH ITS OSCILLATOR AND DIVIDER OUTPUTS LOADED
.subckt bias_front supply vss icp_ref ipfd
xbias supply vss supply ibn_vco ibn_cml icp_ref ipfd vss bias
xloadvco ibn_vco ibn_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml ibn_cml ibn_cml vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_front

* PFD DRIVING THE PUMP
* Each copy has its own bias cell on the main supply, so Icp and the reset current follow the corner
* and the supply current of the mid-window copy leaves the bias cell out.
.subckt loop_front vdd vss supply ref fb vcp rate
xbias supply vss icp_ref ipfd bias_front
xpfd vdd vss ref fb up upb dn dnb ipfd pfd
xcp vdd vss up upb dn dnb icp_ref vdd rate vcp charge_pump
.ends loop_front

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdl vdd_lock 0 {vdd} $ feeds the mid-window instance alone
vrate rate 0 0

* CLOCKS
* 200 MHz with 50 ps edges, each through 100 ohm. The late pair starts 100 ps after the other.
vref0 ref_on 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vfb0 fb_on 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vref100 ref_late 0 pulse(0 {vdd} 1.1n 50p 50p 2.45n 5n)
vfb100 fb_late 0 pulse(0 {vdd} 1.1n 50p 50p 2.45n 5n)

* STATIC OFFSET, vcp held by a source
xlow vdd 0 vdd rlow flow vcp_low rate loop_front
rrlow ref_on rlow 100
rflow fb_on flow 100
vlow vcp_low 0 {vlow}
xmid vdd_lock 0 vdd rmid fmid vcp_mid rate loop_front
rrmid ref_on rmid 100
rfmid fb_on fmid 100
vmid vcp_mid 0 {vmid}
xhigh vdd 0 vdd rhigh fhigh vcp_high rate loop_front
rrhigh ref_on rhigh 100
rfhigh fb_on fhigh 100
vhigh vcp_high 0 {vhigh}

* REF LEADING AND LAGGING BY 100 PS, filter load
xlead vdd 0 vdd rlead flead vcp_lead rate loop_front
rrlead ref_on rlead 100
rflead fb_late flead 100
vmlead vcp_lead filt_lead 0
xlag vdd 0 vdd rlag flag vcp_lag rate loop_front
rrlag ref_late rlag 100
rflag fb_on flag 100
vmlag vcp_lag filt_lag 0

* Loop filter stand-in of plain R and C, with 0.3 pF of varactor added to C3
r1lead filt_lead zero_lead 5.5k
c1lead zero_lead 0 36p
c2lead filt_lead 0 1.5p
r3lead filt_lead vctrl_lead 8k
c3lead vctrl_lead 0 0.5p
r1lag filt_lag zero_lag 5.5k
c1lag zero_lag 0 36p
c2lag filt_lag 0 1.5p
r3lag filt_lag vctrl_lag 8k
c3lag vctrl_lag 0 0.5p

* CURRENT AGAINST VCP, switches held on
* One pump sources only and one sinks only, each into its own source at vcp.
xsrc vdd 0 vdd 0 0 vdd icp_src vdd rate vcp_src charge_pump
xbiassrc vdd 0 icp_src 0 bias_front
xsnk vdd 0 0 vdd vdd 0 icp_snk vdd rate vcp_snk charge_pump
xbiassnk vdd 0 icp_snk 0 bias_front
vsrc vcp_src vsweep 0
vsnk vcp_snk vsweep 0
vsweep vsweep 0 0.6

* PFD idle state, clocks low
.nodeset v(xlow.xpfd.q_ref)=0 v(xlow.xpfd.q_fb)=0 v(xlow.xpfd.rst)=0
.ic v(xlow.xpfd.a_ref)={vdd} v(xlow.xpfd.b_ref)={vdd} v(xlow.xpfd.a_fb)={vdd} v(xlow.xpfd.b_fb)={vdd}
.nodeset v(xmid.xpfd.q_ref)=0 v(xmid.xpfd.q_fb)=0 v(xmid.xpfd.rst)=0
.ic v(xmid.xpfd.a_ref)={vdd} v(xmid.xpfd.b_ref)={vdd} v(xmid.xpfd.a_fb)={vdd} v(xmid.xpfd.b_fb)={vdd}
.nodeset v(xhigh.xpfd.q_ref)=0 v(xhigh.xpfd.q_fb)=0 v(xhigh.xpfd.rst)=0
.ic v(xhigh.xpfd.a_ref)={vdd} v(xhigh.xpfd.b_ref)={vdd} v(xhigh.xpfd.a_fb)={vdd} v(xhigh.xpfd.b_fb)={vdd}
.nodeset v(xlead.xpfd.q_ref)=0 v(xlead.xpfd.q_fb)=0 v(xlead.xpfd.rst)=0
.ic v(xlead.xpfd.a_ref)={vdd} v(xlead.xpfd.b_ref)={vdd} v(xlead.xpfd.a_fb)={vdd} v(xlead.xpfd.b_fb)={vdd}
.nodeset v(xlag.xpfd.q_ref)=0 v(xlag.xpfd.q_fb)=0 v(xlag.xpfd.rst)=0
.ic v(xlag.xpfd.a_ref)={vdd} v(xlag.xpfd.b_ref)={vdd} v(xlag.xpfd.a_fb)={vdd} v(xlag.xpfd.b_fb)={vdd}
.ic v(filt_lead)={vmid} v(zero_lead)={vmid} v(vctrl_lead)={vmid}
.ic v(filt_lag)={vmid} v(zero_lag)={vmid} v(vctrl_lag)={vmid}

.control
let vdd = vdd_val
let half = vdd/2
let vlow = 0.35*vdd/1.14
let vhigh = 0.79*vdd/1.14
let wlow = 0.3
let whigh = vdd - 0.3

* CURRENT AGAINST VCP
dc vsweep 0.25 1.0 0.005
let iup = i(vsrc)
let idn = -i(vsnk)
meas dc icp_up_low_ua find iup at=$&wlow
meas dc icp_dn_low_ua find idn at=$&wlow
meas dc icp_up_mid_ua find iup at=$&half
meas dc icp_dn_mid_ua find idn at=$&half
meas dc icp_up_high_ua find iup at=$&whigh
meas dc icp_dn_high_ua find idn at=$&whigh
meas dc icp_s_low find iup at=$&vlow
meas dc icp_k_low find idn at=$&vlow
meas dc icp_s_high find iup at=$&vhigh
meas dc icp_k_high find idn at=$&vhigh
let icp_at_low = (icp_s_low + icp_k_low)/2
let icp_at_mid = (icp_up_mid_ua + icp_dn_mid_ua)/2
let icp_at_high = (icp_s_high + icp_k_high)/2
let mm = 200*(iup - idn)/(iup + idn)
let inwin = (v(vsweep) ge wlow - 1e-6) & (v(vsweep) le whigh + 1e-6)
let mm_window = mm * inwin
let mismatch_low_pct = 200*(icp_up_low_ua - icp_dn_low_ua)/(icp_up_low_ua + icp_dn_low_ua)
let mismatch_mid_pct = 200*(icp_up_mid_ua - icp_dn_mid_ua)/(icp_up_mid_ua + icp_dn_mid_ua)
let mismatch_high_pct = 200*(icp_up_high_ua - icp_dn_high_ua)/(icp_up_high_ua + icp_dn_high_ua)
let mismatch_max_pct = vecmax(abs(mm_window))
let icp_up_low_ua = icp_up_low_ua*1e6
let icp_dn_low_ua = icp_dn_low_ua*1e6
let icp_up_mid_ua = icp_up_mid_ua*1e6
let icp_dn_mid_ua = icp_dn_mid_ua*1e6
let icp_up_high_ua = icp_up_high_ua*1e6
let icp_dn_high_ua = icp_dn_high_ua*1e6
print icp_up_low_ua icp_dn_low_ua icp_up_mid_ua icp_dn_mid_ua icp_up_high_ua icp_dn_high_ua
print mismatch_low_pct mismatch_mid_pct mismatch_high_pct mismatch_max_pct
set icp_vdd = $&vdd
set icp_low = $&icp_at_low
set icp_mid = $&icp_at_mid
set icp_high = $&icp_at_high

alter vrate dc=$&vdd
dc vsweep 0.25 1.0 0.005
meas dc icp_rate_up find i(vsrc) at=$&half
meas dc icp_rate_dn find i(vsnk) at=$&half
let icp_rate_up_ua = icp_rate_up*1e6
let icp_rate_dn_ua = -icp_rate_dn*1e6
print icp_rate_up_ua icp_rate_dn_ua
alter vrate dc=0

* TRANSIENT, measured over the fourth reference cycle
tran 2p 21n 0 5p
let tstart = 15.5n
let tstop = 20.5n

* Charge per cycle with ref leading or lagging by 100 ps
meas tran q_lead integ i(vmlead) from=$&tstart to=$&tstop
meas tran q_lag integ i(vmlag) from=$&tstart to=$&tstop
let q_lead_fc = q_lead*1e15
let q_lag_fc = q_lag*1e15
print q_lead_fc q_lag_fc

* Reset pulse is the width of the later output
meas tran reset_dn trig v(xlead.dn) val=$&half rise=4 targ v(xlead.dn) val=$&half fall=4
meas tran reset_up trig v(xlag.up) val=$&half rise=4 targ v(xlag.up) val=$&half fall=4
meas tran width_up trig v(xlead.up) val=$&half rise=4 targ v(xlead.up) val=$&half fall=4
let reset_up_ps = reset_up*1e12
let reset_dn_ps = reset_dn*1e12
let lead_up_ps = width_up*1e12
print reset_up_ps reset_dn_ps lead_up_ps

* Complementary output skew, positive when the complement is late
meas tran t_upr when v(xlead.up)=$&half rise=4
meas tran t_upbf when v(xlead.upb)=$&half fall=4
meas tran t_upf when v(xlead.up)=$&half fall=4
meas tran t_upbr when v(xlead.upb)=$&half rise=4
meas tran t_dnr when v(xlag.dn)=$&half rise=4
meas tran t_dnbf when v(xlag.dnb)=$&half fall=4
meas tran t_dnf when v(xlag.dn)=$&half fall=4
meas tran t_dnbr when v(xlag.dnb)=$&half rise=4
let skew_up_rise_ps = (t_upbf - t_upr)*1e12
let skew_up_fall_ps = (t_upbr - t_upf)*1e12
let skew_dn_rise_ps = (t_dnbf - t_dnr)*1e12
let skew_dn_fall_ps = (t_dnbr - t_dnf)*1e12
let skew_max_ps = max(max(abs(skew_up_rise_ps), abs(skew_up_fall_ps)), max(abs(skew_dn_rise_ps), abs(skew_dn_fall_ps)))
print skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps skew_max_ps

* Static offset, in ps by which ref must lead fb for zero net charge
meas tran q_low integ i(vlow) from=$&tstart to=$&tstop
meas tran q_mid integ i(vmid) from=$&tstart to=$&tstop
meas tran q_high integ i(vhigh) from=$&tstart to=$&tstop
let offset_low_ps = -q_low/$icp_low*1e12
let offset_mid_ps = -q_mid/$icp_mid*1e12
let offset_high_ps = -q_high/$icp_high*1e12
print offset_low_ps offset_mid_ps offset_high_ps
let static_phase_error_ps = offset_low_ps
if abs(offset_mid_ps) gt abs(static_phase_error_ps)
  let static_phase_error_ps = offset_mid_ps
end
if abs(offset_high_ps) gt abs(static_phase_error_ps)
  let static_phase_error_ps = offset_high_ps
end
print static_phase_error_ps

* Supply current of one PFD and pump, without the bias cell
meas tran idd_lock avg i(vdl) from=$&tstart to=$&tstop
let idd_ua = -idd_lock*1e6
let power_uw = idd_ua*$icp_vdd
print idd_ua power_uw
.endc
.end
