.subckt bias vdd vss en ibn_vco ibn_cml icp_ref ipfd imon

* ENABLE
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BETA MULTIPLIER
xmp1 pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp2 nbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1 nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 pbias nbias source vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrs source vss vss rppd w=2u l=37.96u b=0 $ 4.94 kohm

* START-UP
* The sense gate matches xmn1, so it holds the kick off whenever the core runs, at any corner.
xstpu1 stpu vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA
xstpu2 kick enb stpu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstsense kick nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstoff kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstkick pbias kick vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so outputs do not overshoot

* POWER DOWN
xpdpbias pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdnbias nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdpcp pcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdfirst first enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdvgsdrive vgsdrive enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdvgsmirror vgsmirror en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CONSTANT-GM OUTPUT
xmcml ibn_cml pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* OSCILLATOR REFERENCE
* The constant-gm current rises with temperature and the Vgs/R current of xvgssense falls.
* Summed at 40 and 60 uA they hold the oscillator within 17 MHz from -40 to 125 C at typical,
* where the constant-gm current alone moved it by 280 MHz.
xmvco ibn_vco pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, +0.38 %/K
xvgsfeed vgsdrive pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA, copy of xmp1
xvgssense vgsdrive vgsref vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ weak inversion, 0.2 V falling 0.6 mV/K
xvgsfollow vgsmirror vgsdrive vgsref vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ wide, keeps vgsdrive under 0.7 V at ss, -40 C
xrvgs vgsref vss vss rppd w=1u l=67.3u b=0 $ 17.4 kohm, 12 uA at 27 C
xvgsdiode vgsmirror vgsmirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of the 1:5 output
xvgsout ibn_vco vgsmirror vdd vdd sg13_lv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ 60 uA, -0.3 %/K

* PUMP REFERENCE DIVIDER
xrd1 vdd rd1 vss rppd w=1u l=77.2u b=0 $ four equal 20 kohm units give vdd/4
xrd2 rd1 rd2 vss rppd w=1u l=77.2u b=0
xrd3 rd2 vref vss rppd w=1u l=77.2u b=0
xrd4 vref rdsw vss rppd w=1u l=77.2u b=0
xrdsw rdsw en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* PUMP REFERENCE AMPLIFIER
* A follower would need its gate above the input pair's tail at 1.14 V, so a second
* stage (xsecond into xpcp) drives the resistor from a PMOS instead.
xatail tail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xainp mirror vref tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xainn first force tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xaldiode mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xalout first mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrzero first zero vss rppd w=1u l=13.39u b=0 $ 3.5 kohm zero, phase margin 76 to 87 deg
xccomp zero vss cap_cmim w=32u l=32u $ 1.5 pF dominant pole
xsecond pcp first vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four times the load, no systematic offset

* PUMP REFERENCE RESISTOR AND MIRROR
xpcp pcp pcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpforce force pcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb1 force rb1 vss rppd w=2u l=38.43u b=0 $ three 5 kohm units, same width as R1
xrb2 rb1 rb2 vss rppd w=2u l=38.43u b=0
xrb3 rb2 vss vss rppd w=2u l=38.43u b=0
xmicp icp_ref pcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmipfd ipfd pcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA, PFD reset delay
xmimon imon pcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA, monitor threshold

* WIRE LOADS (estimates)
cwpbias pbias vss 20f
cwnbias nbias vss 10f
cwfirst first vss 10f
cwzero zero vss 5f
cwforce force vss 10f
cwpcp pcp vss 10f
cwvref vref vss 10f
cwvco ibn_vco vss 30f
cwvgsdrive vgsdrive vss 10f
cwvgsref vgsref vss 10f
cwvgsmirror vgsmirror vss 10f
cwcml ibn_cml vss 30f
cwicp icp_ref vss 30f
cwipfd ipfd vss 20f
cwimon imon vss 20f

.ends bias
