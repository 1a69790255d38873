detector responsivity at 606 GHz, open-circuit det
.include ../cells/thz_detector.sp
.include bench_sources.sp

.param freq=606g steps=100    ; steps a carrier period
.csparam tstep={1/(steps*freq)}
.csparam steps={steps}
.param trap=0
.csparam trap={trap}
.param irep=325n    ; replica current, sets Rds near 200 kOhm at tt

* REPLICA GATE BIAS
* The bias block's replica, rebuilt here from an ideal current so that the
* detector can be judged alone.
irep 0 vgb {irep}
XMR vgb vgb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1    ; detector W/L
cdec vgb 0 0.5p                                   ; on-chip decoupling of vgb

* ANTENNA AND DETECTOR
xant rf_p rf_n vgb bench_antenna emf=17.9m freq={freq}
xdut rf_p rf_n det 0 0 thz_detector
cwire det 0 5f                                    ; wire estimate, det to the amplifier's input capacitors
iprobe 0 det dc 0 ac 1                            ; impedance probe, 0 A outside .ac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det) v(vgb) v(rf_p) v(rf_n) v(xdut.d1) v(xdut.d2)

* OPERATING POINT
op
set opplot = $curplot
let rds = 1/@n.xdut.xm1.nsg13_lv_nmos[gds]
let rds_kohm = rds/1k
let vgb_v = v(vgb)
let det_off = v(det)
print rds_kohm vgb_v
setplot new
let point = 0
let det_off = {$opplot}.det_off
let vgb = {$opplot}.vgb_v
let rds = {$opplot}.rds
setscale point
wrdata rf_op.txt det_off vgb rds

* IMPEDANCE AT DET
ac lin 1 1k 1k
let zdet_kohm = mag(v(det))/1k
print zdet_kohm

* 606 GHZ RUNS
* The open-circuit det settles with a time constant near 7 ns, because XC1
* charges to the shift through the pair and the antenna's DC path. Each run
* stops at 25 ns to stay within the CPU budget, and the post script fits
* an exponential to the 1 ns window averages (606 periods each). With
* interp the samples are evenly spaced to within a few, so a window is a
* fixed count of them.
* The shift converges only as the first power of the step (1075, 794 and
* 652 V/W at 100, 200 and 400 steps a period at tt), so the bench runs
* twice, the second time at half the step, and the post script
* extrapolates to zero step.
option interp
if trap = 1
  option method=trap
end
foreach pass 1 2
  let step_now = tstep/$pass
  tran $&step_now 25n 0 $&step_now
  set tranplot = $curplot
  let windows = 25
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
  wrdata rf_windows_{$pass}.txt average
  setplot $tranplot
end

* LAST PERIODS OF THE FINER RUN
let last = length(time) - 1
let first = last - 64*steps
setplot new
let time = {$tranplot}.time[{$tranplot}.first, {$tranplot}.last]
let gate_p = {$tranplot}.v(rf_p)[{$tranplot}.first, {$tranplot}.last]
let gate_n = {$tranplot}.v(rf_n)[{$tranplot}.first, {$tranplot}.last]
let drain_p = {$tranplot}.v(xdut.d1)[{$tranplot}.first, {$tranplot}.last]
let drain_n = {$tranplot}.v(xdut.d2)[{$tranplot}.first, {$tranplot}.last]
let det = {$tranplot}.v(det)[{$tranplot}.first, {$tranplot}.last]
setscale time
wrdata rf_wave.txt gate_p gate_n drain_p drain_n det
.endc
.end
