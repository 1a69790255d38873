model_detector: resistance, capacitance and noise of the detector and its dark copy
.include ../cells/thz_front_end.sp
.include ../benches/bench_sources.sp

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
xibias ibias 0 bench_ibias
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias

* DETECTORS
* Each output takes a test current and nothing else, so its voltage is the
* detector's own impedance and its open-circuit noise.
xantenna rf_p rf_n vgb bench_antenna emf=0
xdet rf_p rf_n det 0 0 thz_detector
xdark vgb vgb dark 0 0 thz_detector
idet 0 det dc 0 ac 1
idark 0 dark dc 0 ac 0

.control
set num_threads=1

op
let vgb_v = v(vgb)
echo "model_vgb_v = $&vgb_v"

* IMPEDANCE
* The resistance at 16 kHz and the capacitance at 1 MHz, where the rppd's
* body capacitance still lies far below the channel's pole.
ac lin 1 16k 16k
let r_kohm = 1e-3*real(v(det))
echo "detector_r_kohm = $&r_kohm"
ac lin 1 1meg 1meg
let c_ff = 1e15*imag(1/v(det))/(2*pi*1e6)
echo "detector_c_ff = $&c_ff"
alter idet acmag=0
alter idark acmag=1
ac lin 1 16k 16k
let r_kohm = 1e-3*real(v(dark))
echo "dark_r_kohm = $&r_kohm"
ac lin 1 1meg 1meg
let c_ff = 1e15*imag(1/v(dark))/(2*pi*1e6)
echo "dark_c_ff = $&c_ff"

* NOISE AT 16 KHZ, OPEN CIRCUIT
noise v(det) idet lin 1 16k 16k
let density_nv = onoise_spectrum*1e9
echo "detector_noise_nv = $&density_nv"
noise v(dark) idark lin 1 16k 16k
let density_nv = onoise_spectrum*1e9
echo "dark_noise_nv = $&density_nv"
.endc
.end
