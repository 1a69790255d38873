model_caps: input, feedback and gate capacitance of the drawn core, and its pseudo-resistors
* The core runs as in the front end, with its OTA outputs on outp and outn,
* but outp and outn sit on large capacitors behind test sources, and inp and
* inn on sources at the detectors' DC level. Inductors hold the gates at
* Vcm at DC and leave them free at 10 Hz and above, so the operating point
* does not rest on the OTA holding its outputs. A differential test voltage
* on the inputs and then on the outputs gives the capacitors from the input
* currents and the gates' voltage, and the gates' noise gives their current
* noise.
.include ../cells/thz_front_end.sp
.include ../benches/bench_sources.sp

* SUPPLY AND CONTROLS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0
xibias ibias 0 bench_ibias
xbias vdda 0 ibias en vgb vcm vbp vbpc vbnc vbn vpr thz_bias

* PORTS
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
voutp outp_hold outp dc 0 ac 0
voutn outn_hold outn dc 0 ac 0
choldp outp_hold 0 1               ; AC ground behind the test source
choldn outn_hold 0 1               ; matches choldp

* GATES' DC
* Without the inductors the gates hang on gigaohms, and with a starved OTA
* tail the operating point fell back to a transient one, which read a
* negative gate leakage. They also tie the gates together at DC, so an OTA
* offset would rail the outputs. The bench runs without mismatch.
egate gate_dc 0 vcm 0 1
lgatep xamp.gatep gate_dc 1e15     ; 6e16 Ohm at 10 Hz against the gates' 1 GOhm
lgaten xamp.gaten gate_dc 1e15     ; matches lgatep

* CORE
xamp vdda 0 inp inn outp outn outp outn rst vcm vbp vbpc vbnc vbn vpr thz_amplifier

.control
set num_threads=1

* FROM THE OUTPUTS
* Cin carries the gates' current into the input sources. The gates follow
* the outputs by Cf over everything on the gates.
alter voutp acmag=-0.5
alter voutn acmag=0.5
ac lin 1 100k 100k
let omega = 2*pi*100e3
let drive = v(outn) - v(outp)
let gate = v(xamp.gatep) - v(xamp.gaten)
let to_in = i(vinp) - i(vinn)
let cin = imag(to_in/gate)/omega
let follow = real(gate/drive)
let cin_ff = 1e15*cin
echo "cin_ff = $&cin_ff"
echo "gate_follow = $&follow"
set cin = "$&cin"
set follow = "$&follow"

* FROM THE INPUTS
* Cin's current charges Cf and the gates' own capacitance. What the inputs
* draw beyond Cin's current is their capacitance to ground.
alter voutp acmag=0
alter voutn acmag=0
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac lin 1 100k 100k
let omega = 2*pi*100e3
let source = v(inp) - v(inn)
let gate = v(xamp.gatep) - v(xamp.gaten)
let from_in = -(i(vinp) - i(vinn))
let csum = $cin*real((source - gate)/gate)
let cf = ($cin + csum)*$follow
let cgate = csum - cf
let cinput = imag(from_in/source)/omega - $cin*real((source - gate)/source)
let cf_ff = 1e15*cf
let cgate_ff = 1e15*cgate
let cinput_ff = 1e15*cinput
echo "cf_ff = $&cf_ff"
echo "cgate_ff = $&cgate_ff"
echo "cinput_ff = $&cinput_ff"
set cinput = "$&cinput"
set cf = "$&cf"
set cgate = "$&cgate"

* At 10 Hz the resistive paths carry most of the gates' current: the
* pseudo-resistors to the outputs and the input pair's gate leakage to the
* tail. The inputs give their sum, and the outputs the feedback part.
ac lin 1 10 10
let omega = 2*pi*10
let source = v(inp) - v(inn)
let gate = v(xamp.gatep) - v(xamp.gaten)
let from_in = -(i(vinp) - i(vinn))
let conductance = real((from_in - omega*j($cinput)*source)/gate)
let conductance_ns = 1e9*conductance
echo "gate_conductance_ns = $&conductance_ns"
set conductance = "$&conductance"
let gate_capacitance = $cin + $cf + $cgate
set gate_capacitance = "$&gate_capacitance"

alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=-0.5
alter voutn acmag=0.5
ac lin 1 10 10
let omega = 2*pi*10
let drive = v(outn) - v(outp)
let gate = v(xamp.gatep) - v(xamp.gaten)
let feedback = real(gate/drive*($conductance + j(omega*$gate_capacitance)))
let pseudo_r_gohm = 1e-9/feedback
let gate_leak_gohm = 1e-9/($conductance - feedback)
echo "pseudo_r_gohm = $&pseudo_r_gohm"
echo "gate_leak_gohm = $&gate_leak_gohm"

* GATE NOISE AT 16 KHZ
* With every port held, the gates' noise voltage is the current noise of
* the pseudo-resistors and the pair's gate leakage over the gates' admittance.
noise v(xamp.gatep, xamp.gaten) vinp lin 1 16k 16k
let gate_noise_nv = onoise_spectrum*1e9
echo "gate_noise_nv = $&gate_noise_nv"
.endc
.end
