.subckt thz_detector rf_p rf_n det vs vss

* SELF-MIXING PAIR
XM1 d1 rf_p vs vss sg13_lv_nmos w=1u l=0.13u ng=1    ; narrow and short to keep the gate capacitance low at 606 GHz
XM2 d2 rf_n vs vss sg13_lv_nmos w=1u l=0.13u ng=1    ; matches XM1

* GATE-TO-DRAIN COUPLING
* The kit's model puts about 100 ohm (rint/(W L)) in series with the inner
* gate, which lags the gate pin by near 20 degrees at 606 GHz. The drain
* must follow the inner gate, so the series rppd lags it against the drain's
* own capacitance. The narrow resistor keeps its end capacitance off d1.
XC1 rf_p c1 cap_cmim w=2.89u l=2.89u                 ; 13 fF, 20 ohm at 606 GHz
XC2 rf_n c2 cap_cmim w=2.89u l=2.89u                 ; matches XC1
XRC1 c1 d1 vss rppd w=2u l=0.8u                      ; 139 ohm, drain follows by 0.76 at -25 degrees (square_law, tt)
XRC2 c2 d2 vss rppd w=2u l=0.8u                      ; matches XRC1

* DRAIN RESISTORS
* The drains carry the RF in opposite phase, so det is an RF virtual ground.
* Each resistor loads its drain by near 30 times the drain's reactance, and
* is kept short because its body capacitance lowers the follow ratio.
XR1 d1 r1 vss rppd w=0.5u l=7.2u
XR2 d2 r2 vss rppd w=0.5u l=7.2u
XR3 r1 det vss rppd w=0.5u l=19.2u
XR4 r2 det vss rppd w=0.5u l=19.2u
CW3 r1 vss 0.1f
CW4 r2 vss 0.1f

* WIRE ESTIMATES
CW1 d1 vss 0.3f                                      ; wire estimate, drain to XRC1 and XR1
CW2 d2 vss 0.3f                                      ; wire estimate, drain to XRC2 and XR2

.ends
