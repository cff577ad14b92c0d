.subckt cml_div2 vdd vss inp inn ibias ip in qp qn

* BIAS REFERENCE
* The clock devices are the latch tails. Their gates sit at this diode's voltage
* through the bias resistors, so each mirrors 6x ibias at rest. A separate tail
* device does not fit under 1.14 V with the clock and data pairs stacked above it.
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcref ibias vss cap_cmim w=20u l=20u $ clock feedthrough filter

* CLOCK COUPLING
* The series caps keep the tank load near 25 fF a side and pass about 0.8 of its swing.
xccp inp ckp cap_cmim w=6.3u l=6.3u
xccn inn ckn cap_cmim w=6.3u l=6.3u
xrbp ckp ibias vss rppd w=0.5u l=20u b=0 $ 10 kohm, corner near 250 MHz
xrbn ckn ibias vss rppd w=0.5u l=20u b=0

* LATCHES
xmaster vdd vss qn qp ckp ckn ip in cml_div2_latch
xslave vdd vss ip in ckn ckp qp qn cml_div2_latch
.ends cml_div2

.subckt cml_div2_latch vdd vss dp dn track hold qp qn

* LOADS
xrp vdd qp vss rppd w=2u l=3.6u b=0 $ about 500 ohm
xrn vdd qn vss rppd w=2u l=3.6u b=0

* TRACK PAIR
xtp qn dp st vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xtn qp dn st vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* HOLD PAIR
xhp qn qp sh vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xhn qp qn sh vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* CLOCK PAIR
xct st track vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xch sh hold vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
.ends cml_div2_latch
