.subckt loop_filter vdd vss vcp vctrl preset

* PRESET INVERTER
xinvp presetb preset vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinvn presetb preset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PRESET DIVIDER, 0.42 VDD
* The divider tap is the C1 top plate itself, because R1*C1 alone is 212 ns and a switch
* at mid-rail has almost no gate drive at 1.14 V and -40 C. The switches sit at the rails
* instead, each a stack of two whose middle node is clamped to the opposite rail while
* preset is low, so that the device facing C1 is reverse biased and leaks little.
* The tap sits below vdd/2 because Ko falls under 300 MHz/V in the window's top 0.2 V:
* a band chosen at one supply and temperature end and held to the other then still locks
* where the loop keeps its bandwidth (doc/notes/drift_bandwidth.md).
xrailp1 railp presetb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrailp2 divtop presetb railp vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.56p ad=5.76p ps=26.28u pd=34.88u
xclampn railp presetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtop divtop c1top vss rppd w=4u l=21.56u b=0 $ 1.415 kohm, w=4u for 0.5 mA
xrbot c1top divbot vss rppd w=4u l=14.93u b=0 $ 0.985 kohm: 0.420 vdd at typical with the switches
xrailn1 divbot preset railn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xrailn2 railn preset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclampp railn preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ZERO BRANCH
xr1 vcp c1top vss loop_filter_r1
xc1a c1top vss cap_cmim w=63.2u l=63.2u $ six 6 pF units
xc1b c1top vss cap_cmim w=63.2u l=63.2u
xc1c c1top vss cap_cmim w=63.2u l=63.2u
xc1d c1top vss cap_cmim w=63.2u l=63.2u
xc1e c1top vss cap_cmim w=63.2u l=63.2u
xc1f c1top vss cap_cmim w=63.2u l=63.2u

* RIPPLE POLES
xc2 vcp vss cap_cmim w=31.57u l=31.57u $ 1.5 pF
xr3 vcp vctrl vss rppd w=1u l=30.8u b=0 $ 8 kohm, narrow for low parasitic on vctrl
xc3 vctrl vss cap_cmim w=11.13u l=11.13u $ 0.19 pF, wire and R3 make up 0.2 pF

* WIRE LOADS (estimates)
cwvcp vcp vss 20f
cwvctrl vctrl vss 10f
cwc1top c1top vss 50f
cwdivtop divtop vss 5f
cwdivbot divbot vss 5f
cwpresetb presetb vss 10f

.ends loop_filter

* R1 of 4.81 kohm, also the replica that the pump reference is checked against
* 260 ohm/sq over 36.94u / 2.012u effective width, plus 17.5 ohm at each head
.subckt loop_filter_r1 plus minus bulk
xr plus minus bulk rppd w=2u l=36.94u b=0 $ w=2u keeps width error under 0.5%
.ends loop_filter_r1
