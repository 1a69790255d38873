model_ota: open-loop response and noise of the drawn core's OTA
* The core runs as in the front end, with its OTA outputs on outp and outn,
* but its inputs come from ideal sources at the detectors' DC level in place
* of the detectors. The OTA then drives its own load, and its open-loop gain
* is the ratio of its outputs to its gates. The output noise is the OTA's
* and the gates' current noise, which the model bench separates.
.include ../cells/thz_front_end.sp
.include ../benches/bench_sources.sp

* SUPPLY, CONTROLS AND INPUTS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
xibias ibias 0 bench_ibias
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias

* GATES' DC
* As in benches/model_caps.sp, inductors hold the gates at Vcm at DC, so
* the operating point is solved when the OTA can't hold its outputs, and
* leave them free from 10 Hz up. The bench runs without mismatch, because
* they tie the gates together at DC.
egate gate_dc 0 vcm 0 1
lgatep xamp.gatep gate_dc 1e15     ; 6e16 Ohm at 10 Hz against the gates' 1 GOhm
lgaten xamp.gaten gate_dc 1e15     ; matches lgatep

* CORE
xamp vdda 0 inp inn outp outn outp outn rst vcm vbp vbpc vbnc vbn vpr thz_amplifier
cloadp outp 0 1p                   ; the specification's load
cloadn outn 0 1p                   ; matches cloadp

.control
set num_threads=1

* RESPONSE
ac dec 20 10 100meg
let gain = (v(outp) - v(outn))/(v(xamp.gatep) - v(xamp.gaten))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata model_ota_ac.txt gain_re gain_im

* NOISE AT 16 KHZ
noise v(outp, outn) vinp lin 1 16k 16k
let output_noise_uv = onoise_spectrum*1e6
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
