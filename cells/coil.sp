.subckt coil p n vss
* Ideal parts, because the PDK has no inductor model. 0.8 nH differential
* resonates about 0.77 pF differential at 6.4 GHz.
lcoil p mid 0.8n
rloss mid n 3.22 $ omega*L/Q for Q = 10 at 6.4 GHz

* SUBSTRATE SHUNTS
* Oxide capacitance of half the winding over substrate, and the spreading
* resistance under it. Together they load each end with about 27 fF and
* 2.6 kOhm at 6.4 GHz.
coxp p subp 30f
rsubp subp vss 300
coxn n subn 30f
rsubn subn vss 300
.ends coil
