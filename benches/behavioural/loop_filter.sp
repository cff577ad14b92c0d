.subckt loop_filter vdd vss vcp vctrl preset
r1 vcp c1top 4.81k
c1 c1top vss 36p
c2 vcp vss 1.5p
r3 vcp vctrl 8k
c3 vctrl vss 0.2p
.ends loop_filter
