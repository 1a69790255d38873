model_ota: open-loop response and input noise of the drawn core's OTA
* Two copies of the core, each with its own bias block, take their inputs
* from ideal sources at the detectors' DC level in place of the detectors.
* In the first the loop is closed as in the front end, so the OTA drives its
* own load, and its gain is the ratio of its outputs to its gates. In the
* second, inductors close the loop from the OTA outputs (drivep, driven) to
* outp and outn at DC and open it at AC, where outp and outn sit on large
* capacitors. Its output noise over its gain is the OTA's own noise and what
* the gates' current noise leaves on them, which a second run gives.
.include ../cells/thz_front_end.sp
.include ../benches/bench_sources.sp
.param cf=76f

* SUPPLY, CONTROLS AND INPUTS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* IN THE LOOP
xibias ibias 0 bench_ibias
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias
xamp vdda 0 inp inn outp outn outp outn rst vcm vbp vbpc vbnc vbn vpr thz_amplifier
cloadp outp 0 1p                   ; the specification's load
cloadn outn 0 1p                   ; matches cloadp

* LOOP OPENED
xibias_open ibias_open 0 bench_ibias
xbias_open vdda 0 ibias_open en vgb_open vcm_open vbp_open vbpc_open vbnc_open vbn_open vpr_open thz_bias
xopen vdda 0 inp inn drivep driven holdp holdn rst vcm_open vbp_open vbpc_open vbnc_open vbn_open vpr_open thz_amplifier
lbreakp drivep holdp 1g            ; DC loop closed, open above a few mHz
lbreakn driven holdn 1g            ; matches lbreakp
choldp holdp 0 1                   ; AC ground
choldn holdn 0 1                   ; matches choldp
cdrivep drivep 0 {1p + cf}         ; bench load and Cf
cdriven driven 0 {1p + cf}         ; matches cdrivep

.control
set num_threads=1

* RESPONSE
ac dec 20 10 100meg
let gain = (v(outp) - v(outn))/(v(xamp.gatep) - v(xamp.gaten))
let gain_re = real(gain)
let gain_im = imag(gain)
let open = (v(drivep) - v(driven))/(v(xopen.gatep) - v(xopen.gaten))
let open_re = real(open)
let open_im = imag(open)
set wr_singlescale
set wr_vecnames
wrdata model_ota_ac.txt gain_re gain_im open_re open_im

* NOISE AT 16 KHZ, LOOP OPENED
noise v(drivep, driven) vinp lin 1 16k 16k
let drive_noise_nv = onoise_spectrum*1e9
echo "drive_noise_nv = $&drive_noise_nv"
noise v(xopen.gatep, xopen.gaten) vinp lin 1 16k 16k
let gate_noise_nv = onoise_spectrum*1e9
echo "gate_noise_nv = $&gate_noise_nv"
.endc
.end
