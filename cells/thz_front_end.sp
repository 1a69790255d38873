.include thz_detector.sp
.include thz_bias.sp
.include thz_amplifier.sp

.subckt thz_front_end vdda vss dsrc rf_p rf_n vgb ibias en rst outp outn
XDET rf_p rf_n det dsrc vss thz_detector
XBIAS vdda vss ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias
* The core's OTA outputs (drivep, driven) join outp and outn here, so the
* loop benches can break the loop between them.
XAMP vdda vss det vss outp outn outp outn rst vcm vbp vbpc vbnc vbn vpr thz_amplifier

* WIRE ESTIMATES
CWDET det vss 5f
.ends
