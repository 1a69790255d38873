.subckt thz_power_switch vddd vddd_sw pd vss
Rstub vddd vddd_sw 1g
.ends
