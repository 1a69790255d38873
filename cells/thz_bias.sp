.subckt thz_bias vdda vss ibias en vgb vcm vbp vbpc vbnc vbn vpr
Rstub vdda vss 1g
.ends
