CML-to-CMOS buffers on a quadrature CML source, four copies as placed on the divider

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include cells/cml2cmos.sp
.include cells/cml2cmos_feedback.sp
.include cells/cml2cmos_dummy.sp

.param fout=3.2e9 swing=0.45 vcm=0.88 rout=400
.option method=trap

* SUPPLY
vbuf vdd_buf 0 {vdd}

* QUADRATURE CML SOURCE
* Swing is peak differential, rout stands for the divider's load resistors.
vip sip 0 sin({vcm} {swing/2} {fout} 0 0 0)
vin sin 0 sin({vcm} {-swing/2} {fout} 0 0 0)
vqp sqp 0 sin({vcm} {swing/2} {fout} 0 0 -90)
vqn sqn 0 sin({vcm} {-swing/2} {fout} 0 0 -90)
rip sip ip {rout}
rin sin in {rout}
rqp sqp qp {rout}
rqn sqn qn {rout}
cip ip 0 20f $ divider's own output capacitance
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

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
let start = 4n
let stop = 6n
foreach fout 2.75e9 3.2e9 3.65e9
  foreach swing 0.35 0.6
    alterparam fout = $fout
    alterparam swing = $swing
    reset
    tran 2p 6n 0 2p
    let vdd = mean(v(vdd_buf))
    let tag_f = $fout / 1e6
    let tag_s = $swing * 100
    set tag = "f{$&tag_f}_s{$&tag_s}"
    let half = vdd / 2
    let low = 0.2 * vdd
    let high = 0.8 * vdd
    * A failed measurement keeps its old value, so clear them first.
    foreach clk clk0 clk90 clk180
      unlet r1 r5 f1 tr tf dutyavg
      meas tran r1 when v($clk)=$&half rise=1 td=$&start
      meas tran r5 when v($clk)=$&half rise=5 td=$&start
      meas tran f1 when v($clk)=$&half fall=1 td=$&r1
      let period = (r5 - r1) / 4
      let tdr = r1 - period / 5
      let tdf = f1 - period / 5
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
      if $clk eq clk0
        let r0 = r1
        let period0 = period
      end
    end
    meas tran r90 when v(clk90)=$&half rise=1 td=$&r0
    let skew = 360 * (r90 - r0) / period0
    echo "phase_clk90_deg_$tag = $&skew"
    meas tran ibuf avg i(vbuf) from=$&start to=$&stop
    let icopy = -ibuf * 1e3 / 4
    echo "icopy_ma_$tag = $&icopy"
  end
end
rusage totaltime
.endc
.end
