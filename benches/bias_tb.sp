Bias testbench: start-up, output currents, pump reference tracking
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.csparam vdd_value={vdd}
.temp 27

.option method=trap
.include cells/bias.sp
.include cells/loop_filter.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vensrc ensrc 0 pwl(0 0 50n 0 50.1n {vdd} 1200n {vdd} 1200.1n 0)
ren ensrc en 500 $ logic output impedance

* BIAS ENABLED BY EN
xbias vdd 0 en vco cml icp 0 0 bias
vmvco vco dvco 0
vmcml cml dcml 0
vmicp icp dicp 0
xloadvco dvco dvco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadcml dcml dcml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadicp dicp dicp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS WITH EN TIED TO A RAMPING SUPPLY
vddramp vddramp 0 pwl(0 0 500n {vdd})
xramp vddramp 0 vddramp rvco rcml ricp 0 0 bias
vmrvco rvco drvco 0
vmrcml rcml drcml 0
vmricp ricp dricp 0
xloadrvco drvco drvco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadrcml drcml drcml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadricp dricp dricp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOOP FILTER R1 REPLICA
vrep rep 0 0.1
xr1rep rep 0 0 loop_filter_r1

.control
set wr_singlescale
tran 0.2n 1400n

meas tran i_vco avg i(vmvco) from=1000n to=1150n
meas tran i_cml avg i(vmcml) from=1000n to=1150n
meas tran i_icp avg i(vmicp) from=1000n to=1150n
meas tran idd avg i(vdd) from=1000n to=1150n
let power = -idd*vdd_value
meas tran v_vco find v(dvco) at=1100n
meas tran v_icp find v(dicp) at=1100n

* start-up, 90% of the final current, from en at 50 ns
let target_vco = 0.9*i_vco
let target_cml = 0.9*i_cml
let target_icp = 0.9*i_icp
meas tran t90_vco when i(vmvco)=$&target_vco rise=1
meas tran t90_cml when i(vmcml)=$&target_cml rise=1
meas tran t90_icp when i(vmicp)=$&target_icp rise=1
let t_start_vco = t90_vco - 50.05n
let t_start_cml = t90_cml - 50.05n
let t_start_icp = t90_icp - 50.05n
print t_start_vco t_start_cml t_start_icp
meas tran i_vco_peak max i(vmvco) from=50n to=1000n
meas tran i_icp_peak max i(vmicp) from=50n to=1000n
let overshoot_vco_pct = 100*(i_vco_peak/i_vco - 1)
let overshoot_icp_pct = 100*(i_icp_peak/i_icp - 1)
print overshoot_vco_pct overshoot_icp_pct

* disabled, before en rises and after it falls
meas tran i_vco_off find i(vmvco) at=45n
meas tran i_icp_off find i(vmicp) at=45n
meas tran idd_off find i(vdd) at=45n
* averaged, because trap rings on the nodes that en pulls to the rails
meas tran idd_off_after avg i(vdd) from=1300n to=1390n

* supply ramp with en high
meas tran i_vco_ramp avg i(vmrvco) from=1000n to=1150n
meas tran i_cml_ramp avg i(vmrcml) from=1000n to=1150n
meas tran i_icp_ramp avg i(vmricp) from=1000n to=1150n

* pump reference against the filter resistor
meas tran i_rep find i(vrep) at=1100n
let r1_value = -0.1/i_rep
let icp_r1 = i_icp*r1_value
let icp_r1_error_pct = 100*(icp_r1/96.2m - 1)
print r1_value icp_r1 icp_r1_error_pct power
.endc

.end
