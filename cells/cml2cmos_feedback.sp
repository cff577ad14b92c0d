.subckt cml2cmos_feedback vdd vss inp inn out

* PREAMPLIFIERS
* The same two pairs as cml2cmos at three quarters of the current, with the wire estimates kept
* whole. At half the current clk_fb stopped at 7.3 GHz input at ss, 1.14 V, -40 C.
xrlp vdd op vss rppd w=1u l=10.1u b=0 $ about 2.7 kohm
xrln vdd on vss rppd w=1u l=10.1u b=0
xm1 op inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm2 on inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xrt tail vss vss rppd w=1.5u l=5.5u b=0 $ about 1 kohm
xrl2p vdd o2p vss rppd w=1u l=9.3u b=0 $ about 2.5 kohm
xrl2n vdd o2n vss rppd w=1u l=9.3u b=0
xm3 o2p on tail2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xm4 o2n op tail2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xrt2 tail2 vss vss rppd w=1.5u l=2.5u b=0

* INVERTER CHAIN
* Only clk_fb is used, so o2n drives no chain and the keepers are left out. The duty of clk_fb
* is not held to the phase clocks' budget, because tspc_div16 counts its rising edges.
xtrue vdd vss o2p out cml2cmos_feedback_inverters

* WIRE LOADS (estimated)
cwop op vss 2f
cwon on vss 2f
cwtail tail vss 1f
cwo2p o2p vss 2f
cwo2n o2n vss 2f
cwtail2 tail2 vss 1f
.ends cml2cmos_feedback

.subckt cml2cmos_feedback_inverters vdd vss in out

* SELF-BIASED INVERTER
* Three quarters of the cml2cmos chain, with the same 1.2 ns coupling and feedback time constant.
* A half-size first inverter did not reach 7.3 GHz input at ss, 1.14 V, -40 C.
xc1 in g1 cap_cmim w=7u l=7u $ about 73 fF
xn1 a1 g1 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2 as=0.765p ad=0.4275p ps=5.86u pd=3.01u
xp1 a1 g1 vdd vdd sg13_lv_pmos w=3.45u l=0.13u ng=2 as=1.173p ad=0.6555p ps=8.26u pd=4.21u
xr1 out g1 vss rppd w=0.5u l=31u b=0 $ about 16 kohm

* SECOND STAGE
xn2 a2 a1 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xp2 a2 a1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u

* OUTPUT DRIVER
* Half the phase clocks' driver, since clk_fb carries about 12 fF rather than 50 fF.
xn3 out a2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp3 out a2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u

* WIRE LOADS (estimated)
cwg1 g1 vss 1f
cwa1 a1 vss 1f
cwa2 a2 vss 2f
cwout out vss 4f
.ends cml2cmos_feedback_inverters
