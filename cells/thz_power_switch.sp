.subckt thz_power_switch vddd vddd_sw pd vss
XMP vddd_sw pd vddd vddd sg13_lv_pmos w=2u l=0.3u ng=1  ; 0.3 um cuts off-state leakage 8x at ff_hot, 2 kOhm is ample for the sequencer
XCD vddd_sw vss cap_cmim w=25.8u l=25.8u                ; 1 pF holds the clock-edge dip of seven flops near 6%
.ends
