* thz_detector
.subckt thz_detector rf_p rf_n det vss
XM1 d1 rf_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d2 rf_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XC1 rf_p d1 cap_cmim w=2.94u l=2.94u
XC2 rf_n d2 cap_cmim w=2.94u l=2.94u
XR1 d1 det vss rppd w=0.5u l=7u
XR2 d2 det vss rppd w=0.5u l=7u
.ends thz_detector
