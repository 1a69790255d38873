loop_dm: differential loop gain at the OTA outputs
* The probe sits between the core's OTA outputs (drivep, driven) and
* outp, outn, which the front end joins.
* Tian's double injection (one voltage run and one current run) gives the
* loop gain without relying on the impedances on either side.
.include ../cells/thz_front_end.sp
.include ../benches/bench_sources.sp
.param reset_level=0

* SUPPLY AND CONTROLS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrst rst 0 {reset_level*vdd}

* SOURCES
vsrc dsrc 0 dc 0
xantenna rf_p rf_n vgb bench_antenna emf=0
xibias ibias 0 bench_ibias
xdet rf_p rf_n det dsrc 0 thz_detector
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias
xdark vgb vgb dark 0 0 thz_detector
cwdet det 0 5f
cwdark dark 0 5f
xmcd det rst dsrc 0 sg13_lv_nmos w=0.5u l=0.13u ng=1     ; the front end's input clamps, on with rst
xmck dark rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1     ; matches xmcd

* AMPLIFIER
xamp vdda 0 det dark drivep driven outp outn rst vcm vbp vbpc vbnc vbn vpr thz_amplifier

* PROBE
vinjp outp drivep dc 0 ac 0.5 0
vinjn outn driven dc 0 ac 0.5 180
iinjp 0 drivep dc 0 ac 0 0
iinjn 0 driven dc 0 ac 0 180

* LOADS
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
let mode = 0
while mode < 2
  if mode = 1
    alterparam reset_level=1
    reset
  end

  alter vinjp acmag=0.5
  alter vinjn acmag=0.5
  alter iinjp acmag=0
  alter iinjn acmag=0
  ac dec 20 10 100meg
  let tv = -(v(drivep) - v(driven))/(v(outp) - v(outn))
  set voltage_run = $curplot

  alter vinjp acmag=0
  alter vinjn acmag=0
  alter iinjp acmag=0.5
  alter iinjn acmag=0.5
  ac dec 20 10 100meg
  let forward = -(i(vinjp) - i(vinjn))
  let ti = (1 - forward)/forward
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_db=0 fall=last
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  let crossover_khz = crossover/1000
  if mode = 0
    meas ac loop_gain_16k_db find loop_db at=16k
    echo "phase_margin_deg = $&margin"
    echo "crossover_khz = $&crossover_khz"
  else
    echo "phase_margin_reset_deg = $&margin"
    echo "crossover_reset_khz = $&crossover_khz"
  end
  let mode = mode + 1
end
.endc
.end
