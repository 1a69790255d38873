.include thz_ota.sp
.include thz_cmfb.sp
.include thz_pseudo_resistor.sp

.subckt thz_amplifier vdda vss inp inn outp outn rst vcm vbp vbpc vbnc vbn vpr

* INPUT AND FEEDBACK CAPACITORS
XCIP inp gatep cap_cmim w=6.4u l=6.4u m=32                     ; 2.0 pF, 32 units
XCIN inn gaten cap_cmim w=6.4u l=6.4u m=32                     ; matches XCIP
XCFP gatep outn cap_cmim w=6.4u l=6.4u m=1                     ; 62.5 fF unit
XCFN gaten outp cap_cmim w=6.4u l=6.4u m=1                      ; matches XCFP

* DC FEEDBACK
XRP gatep outn vpr vcm thz_pseudo_resistor
XRN gaten outp vpr vcm thz_pseudo_resistor

* RESET SWITCHES
XMRP gatep rst outn vss sg13_lv_nmos w=4u l=0.13u ng=1         ; Ron near 3 kOhm at ss_cold
XMRN gaten rst outp vss sg13_lv_nmos w=4u l=0.13u ng=1          ; matches XMRP

* OTA AND CMFB
XOTA gatep gaten outp outn vcmc vbp vbpc vbnc vbn vdda vss thz_ota
XCMFB outp outn vcm vcmc vbp vdda vss thz_cmfb

* WIRE ESTIMATES
CWGP gatep vss 15f
CWGN gaten vss 15f
CWOP outp vss 10f
CWON outn vss 10f
.ends
