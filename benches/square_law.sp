detector square law at 606 GHz, strong inversion
.include ../cells/thz_detector.sp
.include bench_sources.sp

.param freq=606g steps=100    ; steps a carrier period
.csparam tstep={1/(steps*freq)}
.csparam steps={steps}
.param vgate=0.66    ; 0.15 V over the tangent threshold at tt
.csparam vgate={vgate}
.csparam gate_step=10m

* ANTENNA, GATE BIAS AT ITS TAP
vtap tap 0 {vgate}
xant rf_p rf_n tap bench_antenna emf=17.9m freq={freq}
xdut rf_p rf_n det 0 0 thz_detector
cwire det 0 5f                                    ; wire estimate, det to the amplifier's input capacitors

* DRAIN FOLLOW PROBE
* Differential AC currents into the gates, 0 A outside .ac.
iac_p 0 rf_p dc 0 ac 1
iac_n 0 rf_n dc 0 ac 1 180

* DC COPY OF XM1
* Threshold: Vth = vgate - G/(dG/dVg), where G = dId/dVds at Vds = 0. This
* is the zero of the tangent to the triode conductance at the bias point,
* the Vth for which G = beta (Vg - Vth) holds there. The post script takes
* G and d2Id/dVds2 from polynomial fits of the Vds sweeps below, and
* dG/dVg from three gate voltages 10 mV apart.
XMT dt gt 0 0 sg13_lv_nmos w=1u l=0.13u ng=1      ; same W/L and bias as XM1
vdt dt 0 0
vgt gt 0 {vgate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let gate_low = vgate - gate_step
let gate_high = vgate + gate_step
save v(det) v(rf_p) v(rf_n) v(xdut.d1) v(xdut.d2) i(vdt)

* OPERATING POINT
op
set opplot = $curplot
let det_off = v(det)

* DC DERIVATIVES AT VDS = 0
alter vgt dc = $&gate_low
dc vdt -20m 20m 2m
set lowplot = $curplot
alter vgt dc = $&vgate
dc vdt -20m 20m 2m
set midplot = $curplot
alter vgt dc = $&gate_high
dc vdt -20m 20m 2m
set highplot = $curplot
alter vgt dc = $&vgate
setplot new
let vds = (vector(21) - 10)*2m
let id_low = -{$lowplot}.i(vdt)
let id_mid = -{$midplot}.i(vdt)
let id_high = -{$highplot}.i(vdt)
setscale vds
wrdata sq_dc.txt id_low id_mid id_high

* DRAIN FOLLOW RATIO AT 606 GHZ
ac lin 1 606g 606g
set acplot = $curplot
let follow = v(xdut.d1)/v(rf_p)
let follow_re = real(follow)
let follow_im = imag(follow)
print follow_re follow_im

setplot new
let point = 0
let vgate_v = vgate
let gate_step_v = gate_step
let det_off = {$opplot}.det_off
let follow_re = {$acplot}.follow_re
let follow_im = {$acplot}.follow_im
setscale point
wrdata sq_bias.txt vgate_v gate_step_v det_off follow_re follow_im

* 606 GHZ RUN
* det settles within 1 ns here, since Rds is a few kOhm. The post script
* averages the last 1 ns window and checks it against the one before.
option interp
tran $&tstep 4n 0 $&tstep
set tranplot = $curplot
let windows = 4
let per_window = floor(length(time)/windows)
let start = vector(windows)
let average = vector(windows)
let k = 0
while k < windows
  let first = k*per_window
  let start[k] = time[first]
  let average[k] = mean(v(det)[first, first + per_window - 1])
  let k = k + 1
end
setplot new
let start = {$tranplot}.start
let average = {$tranplot}.average
setscale start
wrdata sq_windows.txt average

* LAST PERIODS
setplot $tranplot
let last = length(time) - 1
let first = last - 32*steps
setplot new
let time = {$tranplot}.time[{$tranplot}.first, {$tranplot}.last]
let gate_p = {$tranplot}.v(rf_p)[{$tranplot}.first, {$tranplot}.last]
let gate_n = {$tranplot}.v(rf_n)[{$tranplot}.first, {$tranplot}.last]
let drain_p = {$tranplot}.v(xdut.d1)[{$tranplot}.first, {$tranplot}.last]
let drain_n = {$tranplot}.v(xdut.d2)[{$tranplot}.first, {$tranplot}.last]
setscale time
wrdata sq_wave.txt gate_p gate_n drain_p drain_n
.endc
.end
