.subckt vco vdd vss vctrl band3 band2 band1 band0 en ibias outp outn

* CROSS-COUPLED PAIRS
* The PMOS pair is made strong so that the tank common mode sits near 0.7 V
* and the tail keeps about 0.2 V across it.
xmn1 outp outn tail vss sg13_lv_nmos l=0.13u w=128u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
xmn2 outn outp tail vss sg13_lv_nmos l=0.13u w=128u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
xmp1 outp outn vdd vdd sg13_lv_pmos l=0.13u w=224u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u
xmp2 outn outp vdd vdd sg13_lv_pmos l=0.13u w=224u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u

* TAIL MIRROR
* The tail gate is tied straight to the diode. The tail node jumps by about 0.16 V as the
* swing builds up and kicks the gate through the tail's Cgd, and a filter resistor here
* stretched that kick over tens of ns, which the varactor bias mirror then passed on.
xmd ibias ibias vss vss sg13_lv_nmos l=0.5u w=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 100 uA in
xmt tail ibias vss vss sg13_lv_nmos l=0.5u w=432u ng=216 as=82.68p ad=82.08p ps=518.7u pd=514.1u $ 27 x, 3 mA in oscillation

* ENABLE
xmen1 enb en vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2 enb en vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff ibias enb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VARACTOR
* The gates are AC coupled and biased near 0.95 V. Tied straight to the tank
* (0.7 V common mode) they stop tuning above vctrl = 0.75 V. Each instance
* is kept small because the RF model adds a fixed gate resistance per instance.
xccp outp gatep cap_cmim w=35u l=35u
xccn outn gaten cap_cmim w=35u l=35u
* The tank common mode rises by about 70 mV as the swing builds up and the coupling caps
* carry it onto the gates. 1.1 kohm lets it leave in 2.4 ns; 20 kohm took 250 ns and the
* frequency drifted by 0.3 % meanwhile. The pair loads the tank with 2.2 kohm differential.
xrgp gatep vgate vss rppd w=0.5u l=1.9u b=0
xrgn gaten vgate vss rppd w=0.5u l=1.9u b=0

* VARACTOR GATE BIAS
* A diode drop plus a resistor drop, fed from the tail reference, so that it follows the
* NMOS threshold over process. A PMOS follower copies it onto vgate at low impedance, and
* a replica of the follower at the same current density takes its Vsg back out. The mirror
* that feeds it is not cascoded and xmvs runs in triode at 1.14 V, so vgate still rises by
* 0.4 to 0.7 V per volt of supply.
xmvm vmirror ibias vss vss sg13_lv_nmos l=1u w=10u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ about 52 uA
xmvp vmirror vmirror vdd vdd sg13_lv_pmos l=1u w=32u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ settles about 5 ns after the tail's kick
xmvs vref vmirror vdd vdd sg13_lv_pmos l=1u w=40u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ about 60 uA, 0.12 to 0.22 V across it at 1.14 V on ss, under VDSAT
xrvr vref vdiode vss rppd w=0.5u l=15u b=0 $ sets vref to 0.95 V at typical
xmvd vdiode vdiode vss vss sg13_lv_nmos l=0.25u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ varactor length, tracks its threshold
xmrs vlow ibias vss vss sg13_lv_nmos l=1u w=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 13 uA out of vref
xmrep vlow vlow vref vref sg13_lv_pmos l=0.5u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfol vss vlow vgate vgate sg13_lv_pmos l=0.5u w=48u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 x replica, about 300 ohm out
xmpu vgate vmirror vdd vdd sg13_lv_pmos l=1u w=96u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ 156 uA, 12 x the replica's
xcvl vlow vss cap_cmim w=10u l=10u
xcvg vgate vss cap_cmim w=20u l=20u
xvp1 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp2 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp3 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp4 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp5 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp6 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp7 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp8 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp9 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp10 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp11 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvp12 vctrl gatep vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn1 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn2 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn3 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn4 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn5 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn6 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn7 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn8 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn9 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn10 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn11 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvn12 vctrl gaten vctrl vss sg13_lv_nmos l=0.25u rfmode=1 w=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* BAND BANK
* A high band bit opens its switch and adds frequency. The switch nodes are
* pulled to vdd when open, so the switch stays off over the whole swing.
xib0n bandb0 band0 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib0p bandb0 band0 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb0n bias0 bandb0 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb0p bias0 bandb0 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp0 outp sp0 cap_cmim w=4.7u l=4.7u
xcn0 outn sn0 cap_cmim w=4.7u l=4.7u
xsw0 sp0 bandb0 sn0 vss sg13_lv_nmos l=0.13u w=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrp0 sp0 bias0 vss rppd w=0.5u l=38u b=0
xrn0 sn0 bias0 vss rppd w=0.5u l=38u b=0

xib1n bandb1 band1 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib1p bandb1 band1 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb1n bias1 bandb1 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb1p bias1 bandb1 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp1 outp sp1 cap_cmim w=6.65u l=6.65u
xcn1 outn sn1 cap_cmim w=6.65u l=6.65u
xsw1 sp1 bandb1 sn1 vss sg13_lv_nmos l=0.13u w=32u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xrp1 sp1 bias1 vss rppd w=0.5u l=38u b=0
xrn1 sn1 bias1 vss rppd w=0.5u l=38u b=0

xib2n bandb2 band2 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib2p bandb2 band2 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb2n bias2 bandb2 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb2p bias2 bandb2 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp2 outp sp2 cap_cmim w=9.4u l=9.4u
xcn2 outn sn2 cap_cmim w=9.4u l=9.4u
xsw2 sp2 bandb2 sn2 vss sg13_lv_nmos l=0.13u w=64u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xrp2 sp2 bias2 vss rppd w=0.5u l=38u b=0
xrn2 sn2 bias2 vss rppd w=0.5u l=38u b=0

xib3n bandb3 band3 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib3p bandb3 band3 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb3n bias3 bandb3 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb3p bias3 bandb3 vdd vdd sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp3 outp sp3 cap_cmim w=13.3u l=13.3u
xcn3 outn sn3 cap_cmim w=13.3u l=13.3u
xsw3 sp3 bandb3 sn3 vss sg13_lv_nmos l=0.13u w=128u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
xrp3 sp3 bias3 vss rppd w=0.5u l=38u b=0
xrn3 sn3 bias3 vss rppd w=0.5u l=38u b=0

* Fixed trim, about 23 fF a side. It takes the place of the two varactors a side that
* were dropped to bring Ko into its window, so every band keeps its frequency.
xcfp outp vss cap_cmim w=3.9u l=3.9u
xcfn outn vss cap_cmim w=3.9u l=3.9u

* WIRE LOADS (ESTIMATES)
cwp outp vss 15f
cwn outn vss 15f
cwgp gatep vss 5f
cwgn gaten vss 5f
cwt tail vss 10f
.ends vco
