Detector alone at the AM run's carrier and power, det loaded by Cin
.include ../cells/thz_detector.sp
.include ../cells/thz_bias.sp
.include am_carrier.sp
.include bench_sources.sp

* chain_settings = 0 integrates with gear and steps of at most
* reference_step, the converged reference. chain_settings = 1 integrates as
* the whole-pixel AM run does (benches/chain_am.sp).
.param chain_settings=0 reference_step=0.05n
.csparam chain_settings={chain_settings}
.csparam reference_step={reference_step}
.csparam settle=3u
.csparam window=0.5u

* BIAS
vvdda vdda 0 {vdd}
ven en 0 {vdd}
xibias ibias 0 bench_ibias
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias

* CARRIER FROM 20 NS
venvelope envelope 0 pwl(0 0 20n 0 21n 1)
xcarrier rf_p rf_n vgb envelope bench_am_source emf={emf}
xguide envelope bench_step_guide

* DETECTOR AND ITS NEXT STAGE
xdetector rf_p rf_n det 0 0 thz_detector
xcin det 0 cap_cmim w=6.4u l=6.4u m=36              ; the amplifier's Cin, 2.39 pF
cwire det 0 5f                                      ; wire estimate, as CWDET in the front end

.control
set num_threads=1
save v(det) v(vgb)

* CARRIER OFF
op
set opplot = $curplot
let det_off = v(det)
let vgb_v = v(vgb)
echo "vgb_v = $&vgb_v"

* CARRIER ON
* det settles with Cin against near 110 kOhm, so 3 us leaves under 1e-5 of
* the shift. The means are time-weighted over the simulator's own steps.
if chain_settings = 1
  option method=trap trtol=7
  tran 5n $&settle 0 50n
else
  option method=gear
  tran $&reference_step $&settle 0 $&reference_step
end
let late = settle - window
let early = settle - 2*window
meas tran det_last avg v(det) from=$&late to=$&settle
meas tran det_before avg v(det) from=$&early to=$&late
let rectified_uv = 1e6*(det_last - {$opplot}.det_off)
let drift_pct = 100*abs((det_last - det_before)/(det_last - {$opplot}.det_off))
let points = length(time)
let steps = time[1, points - 1] - time[0, points - 2]
let late_steps = steps*(time[1, points - 1] gt late)
let max_step_ns = 1e9*vecmax(late_steps)
echo "rectified_uv = $&rectified_uv"
echo "drift_pct = $&drift_pct"
echo "time_points = $&points"
echo "max_step_ns = $&max_step_ns"
.endc
.end
