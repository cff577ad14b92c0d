.subckt cml2cmos vdd vss inp inn out outb

* FIRST PREAMPLIFIER
* Resistor loads and a resistor tail keep the buffer free of a bias port.
xrlp vdd op vss rppd w=1u l=7.6u b=0 $ about 2 kohm
xrln vdd on vss rppd w=1u l=7.6u b=0
xm1 op inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 on inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrt tail vss vss rppd w=2u l=5.5u b=0 $ about 750 ohm

* SECOND PREAMPLIFIER
* At ss, 1.14 V, -40 C the inverters below sit near threshold at their trip point and have
* no gain at 3.2 GHz unless the swing at their gates reaches about 0.6 V peak to peak.
xrl2p vdd o2p vss rppd w=1u l=7u b=0 $ about 1.9 kohm
xrl2n vdd o2n vss rppd w=1u l=7u b=0
xm3 o2p on tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm4 o2n op tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrt2 tail2 vss vss rppd w=2u l=2.5u b=0

* INVERTER CHAINS
xtrue vdd vss o2p out cml2cmos_inverters
xcomplement vdd vss o2n outb cml2cmos_inverters

* KEEPERS
* Weak cross-coupled inverters pull the two outputs into step and cut the clk0 to clk180
* skew under mismatch by about a third. Keep them a tenth of the output drivers, because
* keepers strong enough to overpower a stage stop the clock.
xkn1 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkp1 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn2 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkp2 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS (estimated)
cwop op vss 2f
cwon on vss 2f
cwtail tail vss 1f
cwo2p o2p vss 2f
cwo2n o2n vss 2f
cwtail2 tail2 vss 1f
.ends cml2cmos

.subckt cml2cmos_inverters vdd vss in out

* SELF-BIASED INVERTER
* The first inverter is AC-coupled and biased from the chain output through xr1, across an
* odd number of inversions, so its gate settles where the mean of out is near vdd/2. The
* duty error of the whole chain, mismatch and corner skew included, falls to about a third.
* The coupling and feedback time constant is about 1.2 ns (1.4 ns with wcs passives), short
* enough for the clock bench to settle by 3.5 ns.
xc1 in g1 cap_cmim w=8u l=8u $ 96 fF passes enough swing at ss, 1.14 V, -40 C up to 7.7 GHz input
xn1 a1 g1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp1 a1 g1 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=4 as=1.219p ad=0.874p ps=9.02u pd=6.12u $ P/N of about 1.5 centres the duty between ff hot and ss
xr1 out g1 vss rppd w=0.5u l=23u b=0 $ about 12 kohm

* SECOND STAGE
xn2 a2 a1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp2 a2 a1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u

* OUTPUT DRIVER
xn3 out a2 vss vss sg13_lv_nmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u
xp3 out a2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5 as=1.98p ad=1.98p ps=13u pd=13u

* WIRE LOADS (estimated)
cwg1 g1 vss 1f
cwa1 a1 vss 1f
cwa2 a2 vss 2f
cwout out vss 4f
.ends cml2cmos_inverters
