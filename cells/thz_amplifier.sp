.include thz_ota.sp
.include thz_cmfb.sp
.include thz_pseudo_resistor.sp

.subckt thz_amplifier vdda vss inp inn drivep driven outp outn rst vcm vbp vbpc vbnc vbn vpr

* INPUT AND FEEDBACK CAPACITORS
XCIP gatep inp cap_cmim w=6.4u l=6.4u m=36                     ; 2.39 pF, 36 units for 30 dB with the drawn core's parasitics
XCIN gaten inn cap_cmim w=6.4u l=6.4u m=36                     ; matches XCIP
XCFP gatep outn cap_cmim w=6.4u l=6.4u m=1                     ; 62.5 fF unit
XCFN gaten outp cap_cmim w=6.4u l=6.4u m=1                     ; matches XCFP

* DC FEEDBACK
XRP gatep outn vpr vcm thz_pseudo_resistor
XRN gaten outp vpr vcm thz_pseudo_resistor

* RESET DRIVE
* The NMOS gates take rst itself and the PMOS gates its complement from one
* fast inverter, so both edges land within a few ns. Slow ramps were tried
* and were worse, because det (105 kOhm) then moves while the switch opens
* and the amplifier holds the error. With rst low both switches are off,
* whichever supply is up.
XMIP rstb rst vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2         ; edge within a few ns of rst
XMIN rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=2           ; only sets the edge into reset, and its leakage counts in power-down

* RESET SWITCHES
* The differential step at release depends on both inputs seeing the same
* source impedance (the front end's dark detector), not on the switch size.
XMRP gatep rst outn vss sg13_lv_nmos w=4u l=0.13u ng=2         ; Ron under 5 kOhm with its partner at ss_cold and Vcm near 0.44 V
XMRN gaten rst outp vss sg13_lv_nmos w=4u l=0.13u ng=2         ; matches XMRP
XMQP gatep rstb outn vdda sg13_lv_pmos w=4u l=0.13u ng=2       ; same size as XMRP, 2 to 8 um moved the step by under 0.05 mV
XMQN gaten rstb outp vdda sg13_lv_pmos w=4u l=0.13u ng=2       ; matches XMQP

* OTA AND CMFB
XOTA gatep gaten drivep driven vcmc vbp vbpc vbnc vbn vdda vss thz_ota
XCMFB outp outn vcm vcmc vbp vdda vss thz_cmfb

.ends
