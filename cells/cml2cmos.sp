.subckt cml2cmos vdd vss inp inn out

* PREAMPLIFIER
* Resistor loads and a resistor tail keep the buffer free of a bias port. The
* gain lifts the divider's 0.2 V single-ended swing before the CMOS stages.
xrlp vdd op vss rppd w=1u l=7.6u b=0 $ about 2 kohm
xrln vdd on vss rppd w=1u l=7.6u b=0
xm1 op inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 on inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrt tail vss vss rppd w=2u l=5.5u b=0 $ about 750 ohm

* SELF-BIASED INVERTERS
* AC coupling with resistive feedback centres each inverter on its own trip
* point, whatever the preamplifier's common mode. The inn side is built the
* same so that inp and inn load the divider equally.
xc1p op g1p cap_cmim w=4.5u l=4.5u
xc1n on g1n cap_cmim w=4.5u l=4.5u
xn1p a1p g1p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1p a1p g1p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn1n a1n g1n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1n a1n g1n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xr1p a1p g1p vss rppd w=0.5u l=40u b=0 $ 21 kohm
xr1n a1n g1n vss rppd w=0.5u l=40u b=0

* SECOND STAGE
xn2p a2p a1p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp2p a2p a1p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u
xn2n a2n a1n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp2n a2n a1n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u

* OUTPUT DRIVER
xn3 out a2p vss vss sg13_lv_nmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u
xp3 out a2p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xn3d vss a2n vss vss sg13_lv_nmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u $ gate load only
xp3d vdd a2n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ gate load only

* WIRE LOADS (estimated)
cwop op vss 2f
cwon on vss 2f
cwtail tail vss 1f
cwg1p g1p vss 1f
cwg1n g1n vss 1f
cwa1p a1p vss 1f
cwa1n a1n vss 1f
cwa2p a2p vss 2f
cwa2n a2n vss 2f
cwout out vss 4f
.ends cml2cmos
