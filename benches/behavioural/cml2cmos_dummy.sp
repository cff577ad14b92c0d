.subckt cml2cmos_dummy vdd vss inp inn
.ends cml2cmos_dummy
