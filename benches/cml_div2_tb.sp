CML divide-by-2 with its four cml2cmos loads, fed at the tank's swing and impedance

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include cells/cml_div2.sp
.include cells/cml2cmos.sp
.include cells/cml2cmos_feedback.sp
.include cells/cml2cmos_dummy.sp

.param fin=6.4e9 swing=0.6 rtank=150 $ rtank is repeated in the control block
.option method=trap

* SUPPLIES
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
ibias vdd_div ibias 100u

* TANK
* At resonance the tank looks resistive, so each side is its parallel resistance over two.
vtp tank_srcp 0 sin({vdd/2} {swing/2} {fin})
vtn tank_srcn 0 sin({vdd/2} {-swing/2} {fin})
rtp tank_srcp tankp {rtank}
rtn tank_srcn tankn {rtank}

* DIVIDER
xdiv vdd_div 0 tankp tankn ibias ip in qp qn cml_div2

* The divider is symmetric and would sit balanced, so the outputs start apart.
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

* BUFFERS
xclk0 vdd_buf 0 ip in clk0 clk180 cml2cmos
xclk90 vdd_buf 0 qp qn clk90 clk270 cml2cmos
xclkfb vdd_buf 0 ip in clkfb cml2cmos_feedback
xdummy vdd_buf 0 qp qn cml2cmos_dummy

* LOADS
cl0 clk0 0 50f
cl180 clk180 0 50f
cl90 clk90 0 50f
cl270 clk270 0 50f
clfb clkfb 0 10f $ TSPC input and wire

.control
set noaskquit
let rtank = 150
let start = 4n
let stop = 6n
foreach fin 5.5e9 6.4e9 7.3e9
  foreach swing 0.6 1.2
    alterparam fin = $fin
    alterparam swing = $swing
    reset
    tran 2p 6n 0 2p
    let vdd = mean(v(vdd_div))
    let tag_f = $fin / 1e6
    let tag_s = $swing * 100
    set tag = "f{$&tag_f}_s{$&tag_s}"

    * DIVIDER OUTPUTS
    unlet ir1 ir5 qr1
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
    let vt = v(tankp) - v(tankn)
    meas tran ir1 when vi=0 rise=1 td=$&start
    meas tran ir5 when vi=0 rise=5 td=$&start
    meas tran qr1 when vq=0 rise=1 td=$&ir1
    meas tran imax max vi from=$&start to=$&stop
    meas tran imin min vi from=$&start to=$&stop
    meas tran qmax max vq from=$&start to=$&stop
    meas tran qmin min vq from=$&start to=$&stop
    meas tran tmax max vt from=$&start to=$&stop
    meas tran tmin min vt from=$&start to=$&stop
    meas tran icm avg v(ip) from=$&start to=$&stop
    meas tran idiv avg i(vdiv) from=$&start to=$&stop
    meas tran ibuf avg i(vbuf) from=$&start to=$&stop
    let period = (ir5 - ir1) / 4
    let fout = 1e-9 / period
    let iq = 360 * (qr1 - ir1) / period
    let iswing = (imax - imin) / 2
    let qswing = (qmax - qmin) / 2
    let tankswing = (tmax - tmin) / 2
    let idiv_ma = -idiv * 1e3
    let ibuf_ma = -ibuf * 1e3
    echo "fout_ghz_$tag = $&fout"
    echo "iq_phase_deg_$tag = $&iq"
    echo "i_swing_vpk_diff_$tag = $&iswing"
    echo "q_swing_vpk_diff_$tag = $&qswing"
    echo "out_cm_v_$tag = $&icm"
    echo "tank_swing_vpk_diff_$tag = $&tankswing"
    echo "idiv_ma_$tag = $&idiv_ma"
    echo "ibuf6_ma_$tag = $&ibuf_ma"

    * INPUT CAPACITANCE PER SIDE
    * Fundamental of the tank current against the tank voltage, over whole input cycles.
    let w = 2 * pi * $fin
    let cycles = floor((stop - start) * $fin)
    let tend = start + cycles / $fin
    let itank = (v(tank_srcp) - v(tankp)) / rtank
    let vc = v(tankp) * cos(w * time)
    let vs = v(tankp) * sin(w * time)
    let ic = itank * cos(w * time)
    let is = itank * sin(w * time)
    meas tran avc integ vc from=$&start to=$&tend
    meas tran avs integ vs from=$&start to=$&tend
    meas tran aic integ ic from=$&start to=$&tend
    meas tran ais integ is from=$&start to=$&tend
    let cin_ff = 1e15 * ((aic * avs) - (ais * avc)) / (w * ((avc * avc) + (avs * avs)))
    echo "cin_ff_$tag = $&cin_ff"

    * BUFFER OUTPUTS
    let half = vdd / 2
    let low = 0.2 * vdd
    let high = 0.8 * vdd
    * A failed measurement keeps its old value, so clear them first.
    foreach clk clk0 clk90
      unlet r1 r5 f1 tr tf dutyavg
      meas tran r1 when v($clk)=$&half rise=1 td=$&start
      meas tran r5 when v($clk)=$&half rise=5 td=$&start
      meas tran f1 when v($clk)=$&half fall=1 td=$&r1
      let cper = (r5 - r1) / 4
      let tdr = r1 - cper / 5
      let tdf = f1 - cper / 5
      meas tran tr trig v($clk) val=$&low rise=1 td=$&tdr targ v($clk) val=$&high rise=1 td=$&tdr
      meas tran tf trig v($clk) val=$&high fall=1 td=$&tdf targ v($clk) val=$&low fall=1 td=$&tdf
      let above = v($clk) gt half
      meas tran dutyavg avg above from=$&r1 to=$&r5
      let duty = 100 * dutyavg
      let tr_ps = tr * 1e12
      let tf_ps = tf * 1e12
      echo "duty_pct_{$clk}_$tag = $&duty"
      echo "rise_ps_{$clk}_$tag = $&tr_ps"
      echo "fall_ps_{$clk}_$tag = $&tf_ps"
    end
  end
end
rusage totaltime
.endc
.end
