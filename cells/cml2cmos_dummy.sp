.subckt cml2cmos_dummy vdd vss inp inn

* FIRST PREAMPLIFIER
* The input stage of cml2cmos_feedback, so that qp and qn carry the same load as ip and in.
xrlp vdd op vss rppd w=1u l=10.1u b=0
xrln vdd on vss rppd w=1u l=10.1u b=0
xm1 op inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm2 on inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xrt tail vss vss rppd w=1.5u l=5.5u b=0

* SECOND PAIR AS GATE LOAD
* The second pair carries no current here. Its gates load op and on as in cml2cmos_feedback, which
* keeps the Q input load within 0.05 degree of I in the clock bench, where leaving them off moved
* clk90 by 0.4 degree.
xm3 vss on vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xm4 vss op vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* WIRE LOADS (estimated)
cwop op vss 2f
cwon on vss 2f
cwtail tail vss 1f
.ends cml2cmos_dummy
