.subckt thz_pseudo_resistor a b vpr vdda
Rstub a b 1g
.ends
