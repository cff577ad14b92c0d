.subckt charge_pump vdd vss up upb dn dnb icp_ref en rate vcp

* REFERENCE AND BIAS
* Every mirror is built from one unit of 20 uA (nmos 8u/2u, pmos 24u/2u).
xmnref icp_ref icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmnbias1 gate_up icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpbias1 gate_up gate_up vdd vdd sg13_lv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmnbias2 pbias icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpbias2 pbias pbias vdd vdd sg13_lv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* SOURCE AND SINK
* The rate leg is half a unit, 5 %. With the 10 % that Ko's f^3 scaling at one vctrl asks for, the
* 193.75 MHz loop ran 2 to 5 % wider than the 200 MHz one at every corner, because near 0.45 V the
* held Ko of the 6.2 GHz lock band is only about 6 % below that of the 6.4 GHz one.
xmpsrc com_up gate_up vdd vdd sg13_lv_pmos w=240u l=2u ng=20 as=49.2p ad=45.6p ps=272.2u pd=247.6u $ 10 units
xmprate rate_up gate_up vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ rate leg, half a unit
xmprsw com_up rate_b rate_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnsnk com_dn icp_ref vss vss sg13_lv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 10 units
xmnrate rate_dn icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ rate leg, half a unit
xmnrsw com_dn rate rate_dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STEERING SWITCHES
xmpsw1 vcp up_off com_up vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpsw2 dummy up_on com_up vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmnsw1 vcp dn_on com_dn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnsw2 dummy dn_off com_dn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* SWITCH DRIVERS
* The UP drivers pull down about 2.2 times harder than they pull up, so the pmos pair makes before
* it breaks. The DN drivers are near equal strength, so the nmos pair breaks briefly first and
* com_dn dips at each edge. DN drivers at the mirror of UP's ratio doubled the window-dependent
* offset, and a pull-down 1.5 times stronger reduced it but raised the closed loop's gain by 10%.
xmnupoffa up_off up m_upoff vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnupoffb m_upoff en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpupoffa up_off up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpupoffb up_off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnupona up_on upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnuponb up_on en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpupona up_on upb m_upon vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpuponb m_upon en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndnona dn_on dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndnonb dn_on en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdnona dn_on dnb m_dnon vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdnonb m_dnon en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmndnoffa dn_off dn m_dnoff vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndnoffb m_dnoff en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdnoffa dn_off dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdnoffb dn_off en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnenb en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpenb en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrateb rate_b rate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmprateb rate_b rate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REPLICA
* The replica runs at one tenth of the output current with its midpoint forced to vcp, and the
* amplifier trims gate_up until source and sink agree there. This holds UP/DN matching where the
* output devices run out of headroom at the window edges.
xmpreps rep_up gate_up vdd vdd sg13_lv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmprepw replica vss rep_up vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnrepw replica vdd rep_dn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnreps rep_dn icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The loop capacitor returns to vcp, not ground, so the midpoint follows vcp without a current
* mismatch. Grounded, it needed several uA of mismatch to keep up with vcp during acquisition, and
* the swing of gate_up that made it moved the UP current by tens of percent and railed the dummy node.
xcrep replica rep_zero cap_cmim w=36.5u l=36.5u $ dominant pole of the replica loop
* gate_up carries about 5 pF of mirror gates on one 20 uA diode, a pole at 5 to 7 MHz near the loop's
* crossing. The resistor puts a zero near 13 MHz, which took the phase margin from 28 to 60 degrees at fast.
xrrep rep_zero vcp vss rppd w=1u l=23.2u b=0 $ 6 kohm
xamprep vdd vss replica vcp gate_up icp_ref pbias charge_pump_amp

* DUMMY BUFFER
xbuf vdd vss vcp dummy icp_ref pbias charge_pump_buffer
xcdum dummy vss cap_cmim w=26u l=26u

* WIRE LOAD ESTIMATES
cw_com_up com_up vss 5f
cw_com_dn com_dn vss 5f
cw_vcp vcp vss 10f
cw_dummy dummy vss 5f
cw_gate_up gate_up vss 5f
cw_replica replica vss 3f
cw_rep_zero rep_zero vss 1f
cw_up_on up_on vss 3f
cw_up_off up_off vss 3f
cw_dn_on dn_on vss 3f
cw_dn_off dn_off vss 3f
cw_rate_up rate_up vss 1f
cw_rate_dn rate_dn vss 1f
cw_pbias pbias vss 2f
.ends charge_pump

.subckt charge_pump_amp vdd vss inp inn out nbias pbias
* NMOS PAIR
xmtn tail_n nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
xmn1 load_n1 inp tail_n vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn2 load_n2 inn tail_n vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp3 load_n1 load_n1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp4 load_n2 load_n2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp5 out load_n1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp6 fold_n load_n2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn7 fold_n fold_n vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn8 out fold_n vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS PAIR
xmtp tail_p pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 10 uA
xmp9 load_p1 inp tail_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp10 load_p2 inn tail_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn11 load_p1 load_p1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn12 load_p2 load_p2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn13 out load_p1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn14 fold_p load_p2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp15 fold_p fold_p vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp16 out fold_p vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* WIRE LOAD ESTIMATES
cw_tail_n tail_n vss 1f
cw_tail_p tail_p vss 1f
cw_load_n1 load_n1 vss 1f
cw_load_n2 load_n2 vss 1f
cw_load_p1 load_p1 vss 1f
cw_load_p2 load_p2 vss 1f
cw_fold_n fold_n vss 1f
cw_fold_p fold_p vss 1f
cw_out out vss 1f
.ends charge_pump_amp

.subckt charge_pump_buffer vdd vss inp out nbias pbias
* NMOS PAIR
xmtn tail_n nbias vss vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 30 uA
xmn1 load_n1 inp tail_n vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn2 load_n2 out tail_n vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp3 load_n1 load_n1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp4 load_n2 load_n2 vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp5 gate_p load_n2 vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp6 fold_top load_n1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* The extra diode holds the drain of xmp6 near the voltage that its own diode sees. These mirrors
* gain about 10% over 0.4 V of drain voltage even at L = 4 um, which was 5 mV of offset.
xmn7b fold_top fold_top fold_n vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmn7 fold_n fold_n vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn8 gate_n fold_n vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS PAIR
xmtp tail_p pbias vdd vdd sg13_lv_pmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ 30 uA
xmp9 load_p1 inp tail_p vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp10 load_p2 out tail_p vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmn11 load_p1 load_p1 vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn12 load_p2 load_p2 vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn13 gate_n load_p2 vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn14 fold_low load_p1 vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* The cascode holds the drain of xmn14 one nmos Vgs up, near load_p1, with its gate on the two
* diodes of ab_n. A second pmos diode in its place set that drain from vdd and left it at 0.1 V
* at ss, 1.14 V and -40 C.
xmn14c fold_p ab_n fold_low vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp15 fold_p fold_p vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp16 gate_p fold_p vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* CLASS AB CONTROL
* The floating pair and its replicas run at equal density, so each output device idles at about
* three times the 10 uA of its stack and follows icp_ref.
xmfn gate_p ab_n gate_n vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmfp gate_n ab_p gate_p vdd sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xmbn ab_n pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 10 uA
xmfnr ab_n ab_n stack_n vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnr stack_n stack_n vss vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmbp ab_p nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
xmfpr ab_p ab_p stack_p vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmpr stack_p stack_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* OUTPUT
xmno out gate_n vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ sinks 260 uA at 0.3 V
xmpo out gate_p vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ sources 260 uA at vdd - 0.3 V
* The resistors move the Miller zero into the left half plane, which is worth about 30 degrees.
xccn out zero_n cap_cmim w=18.2u l=18.2u
xrzn zero_n gate_n vss rppd w=1u l=23.2u b=0 $ 6 kohm
xccp out zero_p cap_cmim w=18.2u l=18.2u
xrzp zero_p gate_p vss rppd w=1u l=23.2u b=0

* WIRE LOAD ESTIMATES
cw_tail_n tail_n vss 1f
cw_tail_p tail_p vss 1f
cw_load_n1 load_n1 vss 1f
cw_load_n2 load_n2 vss 1f
cw_load_p1 load_p1 vss 1f
cw_load_p2 load_p2 vss 1f
cw_fold_top fold_top vss 1f
cw_fold_n fold_n vss 1f
cw_fold_low fold_low vss 1f
cw_fold_p fold_p vss 1f
cw_gate_n gate_n vss 2f
cw_gate_p gate_p vss 2f
cw_ab_n ab_n vss 1f
cw_ab_p ab_p vss 1f
cw_out out vss 2f
.ends charge_pump_buffer
