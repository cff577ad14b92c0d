TSPC divide-by-16 and divide-by-4 testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.param fin=3.2e9 fref=200e6 edge=30p
.option method=trap

.include cells/tspc_div16.sp
.include cells/tspc_div4.sp

* SUPPLIES
vdd16 vdd16 0 {vdd}
vddfb vddfb 0 {vdd}
vddref vddref 0 {vdd}
vdrv vdrv 0 {vdd}

* CLK_FB DRIVER
* The source starts high, so clkfb is low until the first rising edge at half a period.
vfbin fbin 0 pulse({vdd} 0 {0.5/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
xmp_fbdrv fbdrv fbin vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn_fbdrv fbdrv fbin 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cw_clkfb fbdrv 0 5f $ wire estimate
vsense16 fbdrv clkfb 0

* DIVIDE-BY-16 AND ITS LOAD
xdiv16 vdd16 0 clkfb fb tspc_div16
cl_pfd fb 0 10f $ PFD fb input, estimate
cw_fb fb 0 16f $ wire estimate
xdivfb vddfb 0 fb clkfb2 clkfb4 tspc_div4
cl_fb4 clkfb4 0 50f $ logic clock load
cl_fb2 clkfb2 0 50f $ feedback counter clock load

* REFERENCE DRIVER AND DIVIDE-BY-4
vrefin refin 0 pulse({vdd} 0 {0.5/fref} {edge} {edge} {0.5/fref-edge} {1/fref})
xmp_refdrv refdrv refin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_refdrv refdrv refin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_ref refdrv 0 5f $ wire estimate
vsense4 refdrv ref 0
xdivref vddref 0 ref clk100 clk50 tspc_div4
cl_50 clk50 0 50f $ logic clock load
cl_100 clk100 0 50f $ matches the feedback copy

* START STATE
* The first fb rise comes on clkfb rising edge 2 - q1 + 2 q2 + 4 q3 + 8 q4 (q in logic levels),
* here edge 6. A stage whose clock is high holds a = 0 and b = not q, and one whose clock is
* low holds a = not q and b = 1. Stage clocks are clkfb, not q1, q2 and q3.
.ic v(xdiv16.q1)=0 v(xdiv16.a1)={vdd} v(xdiv16.b1)={vdd}
.ic v(xdiv16.q2)=0 v(xdiv16.a2)=0 v(xdiv16.b2)={vdd}
.ic v(xdiv16.q3)={vdd} v(xdiv16.a3)=0 v(xdiv16.b3)={vdd}
.ic v(xdiv16.q4)=0 v(xdiv16.a4)=0 v(xdiv16.b4)={vdd}

.control
set start = 6

* NOMINAL RUN
let nper = 1/3.2e9
let tstep = nper/50
tran $&tstep 70n
let vh = v(vdd16)[0]/2
let vlo = v(vdd16)[0]*0.1
let vhi = v(vdd16)[0]*0.9
let fails = 0

* input edge
let ta = -1
let tb = -1
meas tran ta when v(clkfb)=$&vlo rise=10
meas tran tb when v(clkfb)=$&vhi rise=10
let clkfb_rise_ps = (tb - ta)*1e12
meas tran ta when v(clkfb)=$&vhi fall=10
meas tran tb when v(clkfb)=$&vlo fall=10
let clkfb_fall_ps = (tb - ta)*1e12
print clkfb_rise_ps clkfb_fall_ps

* first fb edge against the start state
let ta = -1
let tb = -1
let edge = $start
meas tran ta when v(fb)=$&vh rise=1
meas tran tb when v(clkfb)=$&vh rise=$&edge
let div16_first_edge_delay_ps = (ta - tb)*1e12
let ta = -1
let tb = -1
let edge = $start + 16
meas tran ta when v(fb)=$&vh rise=2
meas tran tb when v(clkfb)=$&vh rise=$&edge
let div16_clk_to_out_ps = (ta - tb)*1e12
print div16_first_edge_delay_ps div16_clk_to_out_ps
if ta < 0 | tb < 0 | abs(div16_first_edge_delay_ps - div16_clk_to_out_ps) > 20
  let fails = fails + 1
end

* divide ratio, every fb period
let rmin = 100
let rmax = 0
let k = 1
while k < 8
  let ta = -1
  let tb = -1
  let kb = k + 1
  meas tran ta when v(fb)=$&vh rise=$&k
  meas tran tb when v(fb)=$&vh rise=$&kb
  let r = (tb - ta)/nper
  if ta < 0 | tb < 0
    let r = 0
  end
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  let k = k + 1
end
let div16_ratio_min = rmin
let div16_ratio_max = rmax
print div16_ratio_min div16_ratio_max
if rmin < 15.99 | rmax > 16.01
  let fails = fails + 1
end

* fb edges, 10 to 90%
let ta = -1
let tb = -1
meas tran ta when v(fb)=$&vlo rise=3
meas tran tb when v(fb)=$&vhi rise=3
let div16_rise_ps = (tb - ta)*1e12
meas tran ta when v(fb)=$&vhi fall=3
meas tran tb when v(fb)=$&vlo fall=3
let div16_fall_ps = (tb - ta)*1e12
print div16_rise_ps div16_fall_ps

* div16 supply current over four fb periods
let ta = -1
let tb = -1
meas tran ta when v(fb)=$&vh rise=2
meas tran tb when v(fb)=$&vh rise=6
meas tran i16 avg i(vdd16) from=$&ta to=$&tb
let div16_idd_ua = -i16*1e6

* div16 input charge over one rising edge
let ta = -1
meas tran ta when v(clkfb)=$&vh rise=40
let tb = ta + nper/4
let ta = ta - nper/4
meas tran q16 integ i(vsense16) from=$&ta to=$&tb
let div16_cin_ff = q16/v(vdd16)[0]*1e15
print div16_idd_ua div16_cin_ff

* feedback divide-by-4
let ta = -1
let tb = -1
meas tran ta when v(clkfb4)=$&vh rise=2
meas tran tb when v(clkfb4)=$&vh rise=3
let div4fb_ratio = (tb - ta)/(16*nper)
meas tran ifb avg i(vddfb) from=$&ta to=$&tb
let div4fb_idd_ua = -ifb*1e6
if ta < 0 | tb < 0 | abs(div4fb_ratio - 4) > 0.01
  let fails = fails + 1
end
let ta = -1
let tb = -1
meas tran ta when v(clkfb4)=$&vlo rise=2
meas tran tb when v(clkfb4)=$&vhi rise=2
let div4fb_rise_ps = (tb - ta)*1e12
meas tran ta when v(clkfb4)=$&vhi fall=2
meas tran tb when v(clkfb4)=$&vlo fall=2
let div4fb_fall_ps = (tb - ta)*1e12
print div4fb_ratio div4fb_rise_ps div4fb_fall_ps div4fb_idd_ua

* reference divide-by-4
let ta = -1
let tb = -1
meas tran ta when v(clk50)=$&vh rise=2
meas tran tb when v(clk50)=$&vh rise=3
let div4ref_ratio = (tb - ta)*200e6
meas tran iref avg i(vddref) from=$&ta to=$&tb
let div4ref_idd_ua = -iref*1e6
if ta < 0 | tb < 0 | abs(div4ref_ratio - 4) > 0.01
  let fails = fails + 1
end
let ta = -1
meas tran ta when v(ref)=$&vh rise=5
let tb = ta + 1.25n
let ta = ta - 1.25n
meas tran q4 integ i(vsense4) from=$&ta to=$&tb
let div4_cin_ff = q4/v(vdd16)[0]*1e15
print div4ref_ratio div4ref_idd_ua div4_cin_ff

let tspc_power_mw = (div16_idd_ua + div4fb_idd_ua + div4ref_idd_ua)*v(vdd16)[0]*1e-3
print tspc_power_mw
let nominal_fails = fails
print nominal_fails

* DIV16 INPUT FREQUENCY SWEEP
* The sweep stops at the first frequency that does not divide by exactly 16.
set fmax = 0
foreach m 2000 3200 4000 4500 5000 5500 6000 6500 7000 7500 8000 9000
  let fhz = $m*1e6
  alterparam fin = $&fhz
  reset
  let tstep = 0.02/fhz
  let tstop = 72/fhz + 1.5n
  tran $&tstep $&tstop
  let vh = v(vdd16)[0]/2
  let rmin = 100
  let rmax = 0
  let k = 2
  while k < 5
    let ta = -1
    let tb = -1
    let kb = k + 1
    meas tran ta when v(fb)=$&vh rise=$&k
    meas tran tb when v(fb)=$&vh rise=$&kb
    let r = (tb - ta)*$m*1e6
    if ta < 0 | tb < 0
      let r = 0
    end
    if r < rmin
      let rmin = r
    end
    if r > rmax
      let rmax = r
    end
    let k = k + 1
  end
  echo "div16_ratio_min_{$m}mhz = $&rmin"
  echo "div16_ratio_max_{$m}mhz = $&rmax"
  if rmin < 15.98 | rmax > 16.02
    break
  end
  set fmax = $m
end
echo "div16_fmax_mhz = $fmax"
.endc

.end
