.subckt thz_detector rf_p rf_n det vs vss

* SELF-MIXING PAIR
XM1 d1 rf_p vs vss sg13_lv_nmos w=1u l=0.13u ng=1    ; narrow and short to keep the gate capacitance low at 606 GHz
XM2 d2 rf_n vs vss sg13_lv_nmos w=1u l=0.13u ng=1    ; matches XM1

* GATE-TO-DRAIN COUPLING
* The kit's model puts about 100 ohm (rint/(W L)) in series with the inner
* gate, which lags the gate pin by near 20 degrees at 606 GHz. The drain
* must follow the inner gate, so the series rppd gives it the same lag.
XC1 rf_p c1 cap_cmim w=4u l=4u                       ; 25 fF, 11 ohm at 606 GHz, so the drain follows by 0.81
XC2 rf_n c2 cap_cmim w=4u l=4u                       ; matches XC1
XRC1 c1 d1 vss rppd w=4u l=0.7u                      ; 63 ohm, drain lag near 20 degrees
XRC2 c2 d2 vss rppd w=4u l=0.7u                      ; matches XRC1

* DRAIN RESISTORS
* The drains carry the RF in opposite phase, so det is an RF virtual ground.
* Short resistors keep their own capacitance off the drains.
XR1 d1 det vss rppd w=0.5u l=19.2u                   ; 10 kOhm, adds 5 kOhm to the 100 kOhm of the pair at det
XR2 d2 det vss rppd w=0.5u l=19.2u                   ; matches XR1

* WIRE ESTIMATES
CW1 d1 vss 0.3f                                      ; wire estimate, drain to XRC1 and XR1
CW2 d2 vss 0.3f                                      ; wire estimate, drain to XRC2 and XR2

.ends
