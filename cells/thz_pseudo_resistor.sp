* Two PMOS in series, gates on the replica's line. The well sits at vcm
* like the replica's, so the body effect is the same on both. Longer
* chains of short devices left the operating point unsolvable at ss_cold.
.subckt thz_pseudo_resistor a b gate well
XM1 a gate mid well sg13_lv_pmos w=0.5u l=8u ng=1     ; 1/256 of the replica's W/L with its partner
XM2 mid gate b well sg13_lv_pmos w=0.5u l=8u ng=1               ; matches XM1
.ends
