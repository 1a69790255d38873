Whole pixel, one 16 kHz square-wave AM period on a 100 MHz carrier
.include ../cells/thz_pixel.sp
.include bench_sources.sp

* The kit cells' Newton iterations stall at clock edges on the switched
* supply with the default charge tolerance, so it is tightened here.
.option chgtol=1e-16

* The time step is capped at 5 ns for the logic's sake. While the carrier is on,
* the truncation-error control takes about 15 steps a carrier period, which puts
* the rectified voltage about 14% high against 0.1 ns steps (a detector-only
* check at this power). The detector alone below sees the same steps.

.param trel=2.002u tam=22u half=31.25u emf=90m
.csparam tstop={tam+2*half+0.2u}

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xibias ibias 0 bench_ibias

* PIXEL
xpix vdda vddd 0 rf_p rf_n vgb ibias pd clk ready outp outn thz_pixel
xcarrier rf_p rf_n vgb envelope bench_am_source emf={emf}
cload_p outp 0 1p
cload_n outn 0 1p
cload_ready ready 0 1p

* CLOCK, POWER-DOWN AND ENVELOPE
vclk clk_drive 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
rclk clk_drive clk 1k
vpd pd_drive 0 pwl(0 {vddd} {trel} {vddd} {trel+1n} 0)
rpd pd_drive pd 1k
venvelope envelope 0 pulse(0 1 {tam} 1n 1n {half} {2*half})

* DETECTOR ALONE
* Same carrier, power and gate bias as the pixel's detector, open circuit.
xdetector rfd_p rfd_n vdet 0 0 thz_detector
xcarrier_detector rfd_p rfd_n vgb envelope bench_am_source emf={emf}
cw_vdet vdet 0 5f      $ wire estimate

* The open det carries the second harmonic of the carrier, which the 5 ns
* samples written below would alias. The probe filters it (100 ns) and draws
* no DC current.
rprobe vdet vdet_probe 1meg
cprobe vdet_probe 0 0.1p

* GAIN RUN
* A second front end, awake, for the 16 kHz gain from the detector's source return.
xfront vdda 0 dsrc rfg_p rfg_n vgbg ibias_gain enable 0 outg_p outg_n thz_front_end
xantenna_gain rfg_p rfg_n vgbg bench_antenna emf=0
xibias_gain ibias_gain 0 bench_ibias
venable enable 0 {vdd}
vsignal dsrc 0 dc 0 ac 1
cloadg_p outg_p 0 1p
cloadg_n outg_n 0 1p

.control
save v(outp) v(outn) v(vdet_probe) v(envelope) v(ready) v(outg_p) v(outg_n)
tran 5n $&tstop 0 5n
let vout = v(outp) - v(outn)
let vdet = v(vdet_probe)
let tran_points = length(time)
echo "tran_points = $&tran_points"
let envelope = v(envelope)
let ready = v(ready)
linearize vout vdet envelope ready
set wr_singlescale
set wr_vecnames
wrdata chain_am_tran.txt vout vdet envelope ready
ac lin 1 16k 16k
let gain_re = real(v(outg_p) - v(outg_n))
let gain_im = imag(v(outg_p) - v(outg_n))
wrdata chain_am_ac.txt gain_re gain_im
.endc
.end
