model_leakage: current into vdda, vddd and ibias in power-down
.include ../cells/thz_pixel.sp
.include bench_sources.sp

* The kit cells' Newton iterations stall at clock edges on the switched
* supply with the default charge tolerance, so it is tightened here.
.option chgtol=1e-16

* The pixel starts in power-down, where most nodes hang on off devices, and
* its operating point needs more DC iterations. It keeps the configuration's
* gmin: with ngspice's default gmin, as in the wake-up bench, gmin stepping
* failed at ss_cold with a starved OTA tail, while this setting converged
* there and at every corner of the working pixel. A failed operating point
* would fall back to a transient one, so the current is taken from the
* transient that follows, with the clock running.
.option itl1=1000

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xibias ibias_src 0 bench_ibias
vmeas_ibias ibias_src ibias 0

* PIXEL
xpix vdda vddd 0 rf_p rf_n vgb ibias pd clk ready outp outn thz_pixel
xantenna rf_p rf_n vgb bench_antenna emf=0
cload_p outp 0 1p                  ; the specification's load
cload_n outn 0 1p                  ; matches cload_p
cload_ready ready 0 1p             ; logic output load

* CLOCK AND POWER-DOWN
vclk clk_drive 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
rclk clk_drive clk 1k
vpd pd 0 {vddd}

.control
set num_threads=1
save i(vvdda) i(vvddd) i(vmeas_ibias)
tran 5n 4u 0 5n
meas tran vdda_a avg i(vvdda) from=2u to=4u
meas tran vddd_a avg i(vvddd) from=2u to=4u
meas tran ibias_a avg i(vmeas_ibias) from=2u to=4u
let vdda_na = -1e9*vdda_a
let vddd_na = -1e9*vddd_a
let ibias_na = 1e9*ibias_a
let pd_current_na = vdda_na + vddd_na + ibias_na
echo "pd_vdda_na = $&vdda_na"
echo "pd_vddd_na = $&vddd_na"
echo "pd_ibias_na = $&ibias_na"
echo "pd_current_na = $&pd_current_na"
.endc
.end
