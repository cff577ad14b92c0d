Charge pump dummy tracking testbench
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
.csparam vdd_val={vdd}
.param vlow=0.3 vmid=0.66 vhigh={vdd-0.3}

* PFD, PUMP AND FILTER
* Each loop has its own bias cell, so Icp and the PFD's reset follow the corner as in the chip.
.subckt pump_loop vdd vss ref fb en vcp
xbias vdd vss vdd ibn_vco ibn_cml icp_ref ipfd vss bias
xloadvco ibn_vco ibn_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml ibn_cml ibn_cml vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfd vdd vss ref fb up upb dn dnb ipfd pfd
xcp vdd vss up upb dn dnb icp_ref en vss vcp charge_pump
xfilter vdd vss vcp vctrl vss loop_filter
cvar vctrl vss 0.29p $ smallest varactor load over the landing ranges, the worst case for tracking
.ends pump_loop

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 1n 50p 50p 1 2)

* CLOCKS
* 200 MHz with 50 ps edges, each through 100 ohm. Suffixes give how far ref leads fb, in ps.
vref ref 0 pulse(0 {vdd} 5.7n 50p 50p 2.45n 5n)
vfbm700 fb_m700 0 pulse(0 {vdd} 5.0n 50p 50p 2.45n 5n)
vfbm100 fb_m100 0 pulse(0 {vdd} 5.6n 50p 50p 2.45n 5n)
vfb0 fb_0 0 pulse(0 {vdd} 5.7n 50p 50p 2.45n 5n)
vfbp100 fb_p100 0 pulse(0 {vdd} 5.8n 50p 50p 2.45n 5n)
vfbp700 fb_p700 0 pulse(0 {vdd} 6.4n 50p 50p 2.45n 5n)

* ONE LOOP PER PHASE STEP
.subckt phase_set vdd vss ref fb_m700 fb_m100 fb_0 fb_p100 fb_p700 en
rr1 ref r1 100
rf1 fb_m700 f1 100
x1 vdd vss r1 f1 en vcp1 pump_loop
rr2 ref r2 100
rf2 fb_m100 f2 100
x2 vdd vss r2 f2 en vcp2 pump_loop
rr3 ref r3 100
rf3 fb_0 f3 100
x3 vdd vss r3 f3 en vcp3 pump_loop
rr4 ref r4 100
rf4 fb_p100 f4 100
x4 vdd vss r4 f4 en vcp4 pump_loop
rr5 ref r5 100
rf5 fb_p700 f5 100
x5 vdd vss r5 f5 en vcp5 pump_loop
.ends phase_set

* START POINTS ACROSS THE WINDOW
xl vdd 0 ref fb_m700 fb_m100 fb_0 fb_p100 fb_p700 en phase_set
xm vdd 0 ref fb_m700 fb_m100 fb_0 fb_p100 fb_p700 en phase_set
xh vdd 0 ref fb_m700 fb_m100 fb_0 fb_p100 fb_p700 en phase_set

* PFD IDLE, FILTER PRESET TO THE START POINT
.nodeset v(xl.x1.xpfd.q_ref)=0 v(xl.x1.xpfd.q_fb)=0 v(xl.x1.xpfd.rst)=0
.ic v(xl.x1.xpfd.a_ref)={vdd} v(xl.x1.xpfd.b_ref)={vdd} v(xl.x1.xpfd.a_fb)={vdd} v(xl.x1.xpfd.b_fb)={vdd}
.ic v(xl.vcp1)={vlow} v(xl.x1.xfilter.c1top)={vlow} v(xl.x1.vctrl)={vlow}
.nodeset v(xl.x2.xpfd.q_ref)=0 v(xl.x2.xpfd.q_fb)=0 v(xl.x2.xpfd.rst)=0
.ic v(xl.x2.xpfd.a_ref)={vdd} v(xl.x2.xpfd.b_ref)={vdd} v(xl.x2.xpfd.a_fb)={vdd} v(xl.x2.xpfd.b_fb)={vdd}
.ic v(xl.vcp2)={vlow} v(xl.x2.xfilter.c1top)={vlow} v(xl.x2.vctrl)={vlow}
.nodeset v(xl.x3.xpfd.q_ref)=0 v(xl.x3.xpfd.q_fb)=0 v(xl.x3.xpfd.rst)=0
.ic v(xl.x3.xpfd.a_ref)={vdd} v(xl.x3.xpfd.b_ref)={vdd} v(xl.x3.xpfd.a_fb)={vdd} v(xl.x3.xpfd.b_fb)={vdd}
.ic v(xl.vcp3)={vlow} v(xl.x3.xfilter.c1top)={vlow} v(xl.x3.vctrl)={vlow}
.nodeset v(xl.x4.xpfd.q_ref)=0 v(xl.x4.xpfd.q_fb)=0 v(xl.x4.xpfd.rst)=0
.ic v(xl.x4.xpfd.a_ref)={vdd} v(xl.x4.xpfd.b_ref)={vdd} v(xl.x4.xpfd.a_fb)={vdd} v(xl.x4.xpfd.b_fb)={vdd}
.ic v(xl.vcp4)={vlow} v(xl.x4.xfilter.c1top)={vlow} v(xl.x4.vctrl)={vlow}
.nodeset v(xl.x5.xpfd.q_ref)=0 v(xl.x5.xpfd.q_fb)=0 v(xl.x5.xpfd.rst)=0
.ic v(xl.x5.xpfd.a_ref)={vdd} v(xl.x5.xpfd.b_ref)={vdd} v(xl.x5.xpfd.a_fb)={vdd} v(xl.x5.xpfd.b_fb)={vdd}
.ic v(xl.vcp5)={vlow} v(xl.x5.xfilter.c1top)={vlow} v(xl.x5.vctrl)={vlow}
.nodeset v(xm.x1.xpfd.q_ref)=0 v(xm.x1.xpfd.q_fb)=0 v(xm.x1.xpfd.rst)=0
.ic v(xm.x1.xpfd.a_ref)={vdd} v(xm.x1.xpfd.b_ref)={vdd} v(xm.x1.xpfd.a_fb)={vdd} v(xm.x1.xpfd.b_fb)={vdd}
.ic v(xm.vcp1)={vmid} v(xm.x1.xfilter.c1top)={vmid} v(xm.x1.vctrl)={vmid}
.nodeset v(xm.x2.xpfd.q_ref)=0 v(xm.x2.xpfd.q_fb)=0 v(xm.x2.xpfd.rst)=0
.ic v(xm.x2.xpfd.a_ref)={vdd} v(xm.x2.xpfd.b_ref)={vdd} v(xm.x2.xpfd.a_fb)={vdd} v(xm.x2.xpfd.b_fb)={vdd}
.ic v(xm.vcp2)={vmid} v(xm.x2.xfilter.c1top)={vmid} v(xm.x2.vctrl)={vmid}
.nodeset v(xm.x3.xpfd.q_ref)=0 v(xm.x3.xpfd.q_fb)=0 v(xm.x3.xpfd.rst)=0
.ic v(xm.x3.xpfd.a_ref)={vdd} v(xm.x3.xpfd.b_ref)={vdd} v(xm.x3.xpfd.a_fb)={vdd} v(xm.x3.xpfd.b_fb)={vdd}
.ic v(xm.vcp3)={vmid} v(xm.x3.xfilter.c1top)={vmid} v(xm.x3.vctrl)={vmid}
.nodeset v(xm.x4.xpfd.q_ref)=0 v(xm.x4.xpfd.q_fb)=0 v(xm.x4.xpfd.rst)=0
.ic v(xm.x4.xpfd.a_ref)={vdd} v(xm.x4.xpfd.b_ref)={vdd} v(xm.x4.xpfd.a_fb)={vdd} v(xm.x4.xpfd.b_fb)={vdd}
.ic v(xm.vcp4)={vmid} v(xm.x4.xfilter.c1top)={vmid} v(xm.x4.vctrl)={vmid}
.nodeset v(xm.x5.xpfd.q_ref)=0 v(xm.x5.xpfd.q_fb)=0 v(xm.x5.xpfd.rst)=0
.ic v(xm.x5.xpfd.a_ref)={vdd} v(xm.x5.xpfd.b_ref)={vdd} v(xm.x5.xpfd.a_fb)={vdd} v(xm.x5.xpfd.b_fb)={vdd}
.ic v(xm.vcp5)={vmid} v(xm.x5.xfilter.c1top)={vmid} v(xm.x5.vctrl)={vmid}
.nodeset v(xh.x1.xpfd.q_ref)=0 v(xh.x1.xpfd.q_fb)=0 v(xh.x1.xpfd.rst)=0
.ic v(xh.x1.xpfd.a_ref)={vdd} v(xh.x1.xpfd.b_ref)={vdd} v(xh.x1.xpfd.a_fb)={vdd} v(xh.x1.xpfd.b_fb)={vdd}
.ic v(xh.vcp1)={vhigh} v(xh.x1.xfilter.c1top)={vhigh} v(xh.x1.vctrl)={vhigh}
.nodeset v(xh.x2.xpfd.q_ref)=0 v(xh.x2.xpfd.q_fb)=0 v(xh.x2.xpfd.rst)=0
.ic v(xh.x2.xpfd.a_ref)={vdd} v(xh.x2.xpfd.b_ref)={vdd} v(xh.x2.xpfd.a_fb)={vdd} v(xh.x2.xpfd.b_fb)={vdd}
.ic v(xh.vcp2)={vhigh} v(xh.x2.xfilter.c1top)={vhigh} v(xh.x2.vctrl)={vhigh}
.nodeset v(xh.x3.xpfd.q_ref)=0 v(xh.x3.xpfd.q_fb)=0 v(xh.x3.xpfd.rst)=0
.ic v(xh.x3.xpfd.a_ref)={vdd} v(xh.x3.xpfd.b_ref)={vdd} v(xh.x3.xpfd.a_fb)={vdd} v(xh.x3.xpfd.b_fb)={vdd}
.ic v(xh.vcp3)={vhigh} v(xh.x3.xfilter.c1top)={vhigh} v(xh.x3.vctrl)={vhigh}
.nodeset v(xh.x4.xpfd.q_ref)=0 v(xh.x4.xpfd.q_fb)=0 v(xh.x4.xpfd.rst)=0
.ic v(xh.x4.xpfd.a_ref)={vdd} v(xh.x4.xpfd.b_ref)={vdd} v(xh.x4.xpfd.a_fb)={vdd} v(xh.x4.xpfd.b_fb)={vdd}
.ic v(xh.vcp4)={vhigh} v(xh.x4.xfilter.c1top)={vhigh} v(xh.x4.vctrl)={vhigh}
.nodeset v(xh.x5.xpfd.q_ref)=0 v(xh.x5.xpfd.q_fb)=0 v(xh.x5.xpfd.rst)=0
.ic v(xh.x5.xpfd.a_ref)={vdd} v(xh.x5.xpfd.b_ref)={vdd} v(xh.x5.xpfd.a_fb)={vdd} v(xh.x5.xpfd.b_fb)={vdd}
.ic v(xh.vcp5)={vhigh} v(xh.x5.xfilter.c1top)={vhigh} v(xh.x5.vctrl)={vhigh}

.control
tran 2p 36n 0 5p

* Quiet windows start 1.3 ns after ref, once the latest reset has settled, and end 50 ps before
* the earliest next edge, so the lone 700 ps pulses fall outside them. The common node step
* compares the settled levels on either side of each group of edges, and the peak-to-peak
* figures include the switching glitches.
let wstart = 12n
let wstop = 14.95n
let nwin = 5
let tend = 36n
let worst_quiet_mv = 0
let worst_raw_mv = 0
let worst_com_mv = 0
let worst_step_mv = 0
foreach set l m h
  foreach k 1 2 3 4 5
    let dev = v(x{$set}.x{$k}.xcp.dummy) - v(x{$set}.vcp{$k})
    let cup = v(x{$set}.x{$k}.xcp.com_up) - v(x{$set}.vcp{$k})
    let cdn = v(x{$set}.x{$k}.xcp.com_dn) - v(x{$set}.vcp{$k})
    let quiet = 0
    let step = 0
    let w = 0
    while w lt nwin
      let t1 = wstart + w*5n
      let t2 = wstop + w*5n
      meas tran qmax max dev from=$&t1 to=$&t2
      meas tran qmin min dev from=$&t1 to=$&t2
      let quiet = max(quiet, max(abs(qmax), abs(qmin)))
      meas tran up_after find cup at=$&t1
      meas tran dn_after find cdn at=$&t1
      if w gt 0
        let step = max(step, max(abs(up_after - up_before), abs(dn_after - dn_before)))
      end
      meas tran up_before find cup at=$&t2
      meas tran dn_before find cdn at=$&t2
      let w = w + 1
    end
    meas tran rmax max dev from=$&wstart to=$&tend
    meas tran rmin min dev from=$&wstart to=$&tend
    meas tran upmax max cup from=$&wstart to=$&tend
    meas tran upmin min cup from=$&wstart to=$&tend
    meas tran dnmax max cdn from=$&wstart to=$&tend
    meas tran dnmin min cdn from=$&wstart to=$&tend
    meas tran vcp_end find v(x{$set}.vcp{$k}) at=$&tend
    let quiet_mv = quiet*1e3
    let com_step_mv = step*1e3
    let raw_mv = max(abs(rmax), abs(rmin))*1e3
    let com_up_pp_mv = (upmax - upmin)*1e3
    let com_dn_pp_mv = (dnmax - dnmin)*1e3
    echo tracking set $set phase $k quiet_mv $&quiet_mv raw_mv $&raw_mv com_step_mv $&com_step_mv com_up_pp_mv $&com_up_pp_mv com_dn_pp_mv $&com_dn_pp_mv vcp_end $&vcp_end
    let worst_quiet_mv = max(worst_quiet_mv, quiet_mv)
    let worst_raw_mv = max(worst_raw_mv, raw_mv)
    let worst_com_mv = max(worst_com_mv, max(com_up_pp_mv, com_dn_pp_mv))
    let worst_step_mv = max(worst_step_mv, com_step_mv)
  end
end
print worst_quiet_mv worst_raw_mv worst_step_mv worst_com_mv
.endc
.end
