# thz_pixel datasheet

`thz_pixel` is the analog front end of one pixel of a 606 GHz camera on IHP SG13G2. The antenna's RF is rectified by a differential NMOS pair with zero drain bias (resistive self-mixing), and the rectified voltage is amplified by 30 dB in a capacitive-feedback amplifier around a PMOS-input folded-cascode OTA. The output is differential. A dark copy of the detector drives the amplifier's other input, so both inputs see the same source impedance. A bias block mirrors one bench current into every branch and sets the detector's gate bias from a replica. A sequencer in kit standard cells brings the pixel out of power-down and flags when the output is valid.

The readout (the amplifier core with its OTA, common-mode feedback, input and feedback capacitors, pseudo-resistors and reset switches, the bias block and the power switch) is drawn to a 150 um pixel pitch beside a box kept free for the antenna, and is extracted. The detectors and the logic are a schematic and kit-cell gate netlists, in boxes of their own.

| Block | Size from its GDS | MIM |
|---|---|---|
| Amplifier core | 106.2 x 98.0 um | 4,915 um2 |
| Bias block | 40.0 x 78.9 um | 421 um2 |
| Power switch | 38.0 x 29.0 um | 665 um2 |
| Logic, stock flow die | 34.08 x 20.58 um | none |
| Placed readout with the antenna, detector and logic boxes | 150.0 x 149.85 um | 6,001 um2 |

A pixel holds 6,001 um2 of MIM, so the kit's recommended 174,800 um2 a chip (rule MIM.gR) allows 29 pixels, or 24 with the column's 0.8 pF at each output. The floorplan is in the README.

## Block diagram

```
 antenna              detector                          amplifier (drawn core)
          rf_p ──┬── M1 ── d1 ── Rd1 ──┐              ┌── Cin ──┬─[ OTA ]─┬── outp
                 C1 + Rc1 (g1 to d1)    ├── det ───────┤   Cf, pseudo-R, reset   1 pF
          rf_n ──┴── M2 ── d2 ── Rd2 ──┘              │   CMFB (DDA)            1 pF
          vgb ── dark detector (gates on vgb) ── dark ─└── Cin ──┴─────────┴── outn
 center tap ── vgb ◄── replica ◄── bias ◄── ibias
 pd, clk ──► wake (vddd) ──► header ──► sequencer (vddd_sw) ──► wake ──► en, rst, ready
```

The always-on wake logic on `vddd` holds `en`, `rst` and `ready` low in power-down and stops the clock. The counting part of the sequencer sits on `vddd_sw` behind a PMOS header, so it draws nothing while `pd` is high.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vddd | supply | 1.08 to 1.32 V, at the same voltage |
| vss | ground | common ground and the detector's source |
| rf_p, rf_n | input | detector gates, to the antenna's terminals |
| vgb | output | gate bias for the antenna's center tap, decoupled on chip |
| ibias | input | 250 nA into the pin, open in power-down |
| pd | input | power-down, active high, asynchronous |
| clk | input | 1 MHz clock |
| ready | output | output valid, low in power-down |
| outp, outn | output | differential output, common mode near 0.4 of vdda |

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdda, vddd) | 1.08 to 1.32 V, both at the same voltage |
| Temperature | 0 to 70 C |
| Devices | sg13_lv NMOS and PMOS, kit rppd and cap_cmim |
| Bias current | 250 nA into `ibias` from a source with real compliance (the pin opens in power-down) |
| Clock | 1 MHz, stopped only in power-down |
| Antenna | 100 - j75 ohm at 606 GHz, center tap on `vgb` |
| Load | 1 pF on each output |

We simulate three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives). Mismatch (mc) is 10 samples with fixed seeds at the corners named. Five crossings of these ranges are recorded in `doc/crossed_corners.md`.

## Operation

While `pd` is high every analog branch is off, the reset switches are open and `ready` is low. When `pd` falls, the wake logic synchronises the release to `clk` and the sequencer steps through its states:

| State | en | rst | ready | Leaves after |
|---|---|---|---|---|
| off | 0 | 1 | 0 | `pd` low and synchronised (2 to 3 cycles) |
| bias | 1 | 1 | 0 | 8 cycles (`BIAS_CYCLES`) |
| settle | 1 | 0 | 0 | 6 cycles (`SETTLE_CYCLES`) |
| ready | 1 | 0 | 1 | `pd` high |

The sequencer steps along a Gray-coded path of four flip-flops, so exactly one flip-flop changes on each clock edge and the decoded `en`, `rst` and `ready` cannot glitch. The path is drawn for 8 bias and 6 settle cycles, and `BIAS_CYCLES` and `SETTLE_CYCLES` other than these are refused at elaboration. At 1 MHz `ready` rises 17 us after a release just after a rising clock edge, and the output has settled by then at every corner (see wake-up below). Raising `pd` returns the macro to power-down at once, from any state, and a `pd` pulse of 200 ns is enough to restart the sequence. `en`, `rst` and `ready` leave the always-on wake logic through isolation gates, so they are low in power-down.

While `rst` is high, two small NMOS clamps hold `det` and the dark detector's output at their DC level, so the gates' rise to Vcm after `en` does not lift them through the input capacitors. Both nodes are then settled when the reset opens, under mismatch too.

In operation the detector's rectified voltage appears on `det` against the dark detector's output, and the amplifier passes it with 30 dB of gain between a high-pass corner near 1 kHz, set by the pseudo-resistors, and a bandwidth of about 140 kHz. The pixel is meant to be read with the RF chopped at 16 kHz, where the gain, noise and NEP below are given.

## Results

Every figure names the corners it covers and the netlist it comes from. "Extracted" means the placed readout (core, bias block and power switch with the routes between them) from its extracted layout (capacitance only), with identical fingers joined, and the detectors and logic as a schematic and gate netlists. "Schematic" means the detector's own schematic, alone. "Model" means the real-number model in Icarus, and "RTL" and "flow" mean the logic's own benches and its run through the stock OpenROAD flow. The runs are:

- **CI**: the sign-off run that `bash .ci/run` made on a clean clone of commit cb6ec9e (`signoff run` on the amplifier's, bias block's, power switch's, readout's and pixel's configurations), which ended SIGNOFF PASS on all five.
- **Plots**: `make plots` (`signoff sim signoff/pixel.toml gain_sweep noise_spectrum --corner tt,ss_cold,ff_hot --samples 0`) on a clone of commit 1276fb7, whose design is that of the CI run; its sweeps are drawn below.
- **Overload**: `make overload` (`signoff sim signoff/pixel.toml overload --corner tt,ss_cold,ff_hot --samples 0`) on the same clone, recorded in `doc/overload.md`.

| Parameter | Limit | Worst | Range | Corners | Source | Run |
|---|---|---|---|---|---|---|
| Responsivity, 606 GHz, 0.4 uW available, open circuit | at least 160 V/W | 513.7 V/W | | tt | schematic | CI |
| Square law in strong inversion, deviation | at most 30% | 25.67% | | tt | schematic | CI |
| NEP at 16 kHz (stretch) | at most 500 pW/rtHz | 206.3 pW/rtHz | | tt | extracted | CI |
| Gain at 16 kHz | 29 to 31 dB | 30.28 dB | 30.03 to 30.28 dB | tt, ss_cold, ff_hot | extracted | CI |
| Gain at 16 kHz, mismatch | 29 to 31 dB | 30.30 dB | 30.01 to 30.30 dB | tt, ss_cold, ff_hot, 10 mc each | extracted | CI |
| Gain at 16 kHz, core configuration (core alone extracted) | 29 to 31 dB | 30.28 dB | 30.03 to 30.28 dB | tt, ss_cold, ff_hot | extracted | CI |
| Gain at 16 kHz, readout configuration | 29 to 31 dB | 30.28 dB | 30.03 to 30.28 dB | tt, ss_cold, ff_hot | extracted | CI |
| Bandwidth (-3 dB), 1 pF per output | at least 50 kHz | 144.1 kHz | 144.1 to 155.3 kHz | tt, ss_cold, ff_hot | extracted | CI |
| High-pass corner (-3 dB) | no row | 899 Hz | 820 to 899 Hz | tt, ss_cold, ff_hot | extracted | Plots |
| Input noise at 16 kHz, detector included | at most 150 nV/rtHz | 121.1 nV/rtHz | 98.7 to 121.1 nV/rtHz | tt, ss_cold, ff_hot | extracted | CI |
| Phase margin, differential | at least 60 deg | 101.2 deg | 101.2 to 107.5 deg | tt, ss_cold, ff_hot | extracted | CI |
| Phase margin, reset closed | at least 60 deg | 78.8 deg | 78.8 deg over mc, 79.0 to 79.5 deg nominal | tt, ss_cold, ff_hot, 10 mc each | extracted | CI |
| Phase margin, common mode | at least 45 deg | 60.0 deg | 60.0 to 61.3 deg | tt, ss_cold, ff_hot | extracted | CI |
| Power, vdda and vddd, bench current excluded | at most 18 uW | 14.45 uW | | tt | extracted | CI |
| Power-down current after a wake cycle | at most 100 nA | 55.3 nA | vdda 14.9, vddd 39.4, ibias 1.0 nA | ff_hot | extracted | CI |
| Wake-up, output within 1 mV (20 mV common mode) | at most 20 us | 6.71 us | 5.22 to 6.71 us | tt, ss_cold, ff_hot | extracted | CI |
| Wake-up, mismatch | at most 20 us | 12.09 us | 5.99 to 12.09 us | tt, 10 mc | extracted | CI |
| AM output against detector times gain | at most 1 dB | 0.252 dB | 0.159 to 0.252 dB | tt, ss_cold, ff_hot | extracted | CI |
| AM output step | at least 5 mV | 8.10 mV | 8.10 to 18.28 mV | tt, ss_cold, ff_hot | extracted | CI |
| AM run against its converged reference | at most 2% | 1.05% | 0.94 to 1.05% | tt, ss_cold, ff_hot | schematic | CI |
| OTA input DC against Vcm | at most 50 mV | 3.19 mV | 0.78 to 3.19 mV | tt, ss_cold, ff_hot | extracted | CI |
| Output common mode against Vcm | at most 50 mV | 33.6 mV | 26.8 mV nominal | tt, ss_cold, ff_hot, 10 mc each | extracted | CI |
| Differential step at reset release | at most 2 mV | 0.41 mV | 0.003 to 0.41 mV | tt, ss_cold, ff_hot, 10 mc each | extracted | CI |
| Reset switch on-resistance | at most 5 kOhm | 2.80 kOhm | 0.31 to 2.80 kOhm | tt, ss_cold, ff_hot, 10 mc each | extracted | CI |
| Gain at 16 kHz with the OTA input 50 mV over Vcm | 29 to 31 dB | 30.13 dB | 29.92 to 30.13 dB | tt, ss_cold, ff_hot | extracted | CI |
| Gain at 16 kHz with the OTA input 50 mV over Vcm, mismatch | 29 to 31 dB | 30.15 dB | 30.10 to 30.15 dB | ss_cold, 10 mc | extracted | CI |
| Vcm as a share of vdda, bias block alone | 37.6 to 44.5% | 39.65% | 39.65 to 41.25% | tt, ss_cold, ff_hot | bias block extracted | CI |
| vddd current in power-down, power switch and sequencer | at most 44 nA | 0.50 nA | 0.0004 to 0.50 nA | tt, ss_cold, ff_hot | switch extracted | CI |
| Model's 16 kHz gain against the transistors | at most 0.5 dB | 0.038 dB | 0.010 to 0.038 dB | tt, ss_cold, ff_hot | model, extracted | CI |
| Model's own 16 kHz gain | 29 to 31 dB | 30.25 dB | 30.05 to 30.25 dB | tt, ss_cold, ff_hot | model | CI |
| Sequencer bench, failed checks | 0 | 0 | 80 checks made (at least 20) | no analog corner | RTL with the model | CI |
| Reset test, unknown outputs after reset | 0 | 0 | RTL and gate netlists | no analog corner | RTL, gates | CI |
| Setup slack, 5% derate | at least 0 ns | 299.3 ns | | slow and fast Liberty | flow | CI |
| Hold slack, 5% derate | at least 0 ns | 0.124 ns | | slow and fast Liberty | flow | CI |
| Routing violations | 0 | 0 | | | flow | CI |
| Shapes on TopMetal1, TopMetal2 and their vias | 0 | 0 | | | flow | CI |
| Overload recovery, input common mode back within 50 mV of Vcm | no row | 590 us | 553 to 590 us | tt, ss_cold, ff_hot | extracted | Overload |
| Overload excursion of the input common mode from Vcm | no row | 161.4 mV | 155.3 to 161.4 mV | tt, ss_cold, ff_hot | extracted | Overload |

The 606 GHz rows (responsivity, square law and the responsivity inside the NEP) use device models beyond their validated range. The responsivity is extrapolated to zero step from runs at 100 and 200 steps a carrier period. A run at a quarter of that step (400 and 800 steps, `signoff sim signoff/pixel.toml detector_rf --corner tt --samples 0 --at steps=400` on commit 05c4cdf) gave 508.6 V/W, 1.0% under the CI figure. The square law is taken at tt with the gate at 0.66 V, 0.15 V over the threshold defined as the zero of the tangent to the triode conductance at Vds = 0. The AM rows use a 100 MHz carrier from a 100 ohm source in place of 606 GHz, at 170 mV peak differential EMF, against the detector alone with `det` loaded by the amplifier's Cin (2.39 pF) and its wire to vss, because at 100 MHz `det` is no RF ground and its rectified voltage depends on that load. The agreement holds at that EMF. Against the open detector, or at 300 mV against the same reference, the row fails. The gain with the OTA input 50 mV over Vcm comes from equal currents into both gates (104 to 125 pA), which stand in for a larger gate current. The flow's setup slack is set by the bound on `pd`, half a clock period less the output delay.

## Real-number model

`model/thz_pixel_model.sv` is a real-number SystemVerilog model of the macro for system simulation. It has the macro's logic ports, takes the available RF power as a real input, and gives `outp`, `outn`, `vgb` and the supply current as reals. It contains the project's own wake logic and sequencer RTL, so its wake-up follows the same counts. Icarus Verilog 13 runs it:

```
iverilog -g2012 -o pixel.vvp rtl/thz_wake.sv rtl/thz_sequencer.sv model/thz_pixel_model.sv my_testbench.sv
```

| Port | Type | Description |
|---|---|---|
| rf_power_w | input real | available RF power at the antenna, W (the envelope; no carrier) |
| pd, clk | input logic | as on the macro |
| ready | output logic | as on the macro |
| outp, outn | output real | output voltages, V; 0 in power-down |
| vgb | output real | gate bias, V |
| supply_current_a | output real | current into vdda, vddd and ibias, A |

The model steps every 50 ns. The detector is a voltage source (responsivity times power) behind its own resistance and capacitance, Cin couples it to the gates, and the OTA is a two-pole gain that closes the loop through Cf, so the 16 kHz gain is (Cin/Cf)/(1 + 1/(A(f) beta)) between the input pole and the high-pass of the pseudo-resistors and the input pair's gate leakage. The input noise is the two detectors' densities, the OTA's and the pseudo-resistors' current noise added in power, drawn from `$dist_normal` with the seed `NOISE_SEED`, and `NOISE_SCALE = 0` turns it off. The noise is white at its 16 kHz density, so the model has no flicker noise. The bias and `vgb` follow `en` with their own time constants, and the power-down current is a constant.

Every parameter has the typical pixel's figure as its default. The `model` bench finds them at each corner from short runs of the blocks (the OTA's response in its loop, the capacitors, the detectors' resistance and noise, the settling after `en` and the leakage in power-down), runs the model on a 16 kHz tone and compares its gain with the transistor front end at the same corner. It never reads the chain's gain. The responsivity is detector_rf's tt figure at every corner, because the 606 GHz run is only made at tt.

The synchroniser clears on the edge of `pd` in the RTL, so a testbench must raise `pd` after time zero (from x, or from 0 at time zero) before it releases it. A `pd` that is 1 from its declaration leaves the sequencer unknown.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA gain at low frequency | 63.2 dB | 63.4 dB | 62.6 dB |
| OTA gain-bandwidth | 8.14 MHz | 8.65 MHz | 7.21 MHz |
| OTA second pole | 10.4 MHz | 11.0 MHz | 9.4 MHz |
| Cin, Cf, gate to ground (per side) | 2469, 74.1, 738 fF | 2687, 80.0, 727 fF | 2251, 68.2, 749 fF |
| Pseudo-resistor, gate leakage | 2.61, 1.86 GOhm | 2.27, 3.27 GOhm | 2.93, 0.82 GOhm |
| Power-down current | 1.75 nA | 0.12 nA | 54.8 nA |

The model's power-down current comes from the pixel started in power-down, not from a run through wake-up and a second power-down. At ff_hot it is 0.5 nA under the wake-up bench's 55.3 nA, which is taken after a real power-down and is the figure the specification's row holds.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model gain at 16 kHz (row model_own_gain, 29 to 31 dB) | 30.167 dB | 30.245 dB | 30.052 dB |
| Transistor gain at 16 kHz | 30.177 dB | 30.283 dB | 30.033 dB |
| Difference (row model_gain, at most 0.5 dB) | 0.010 dB | 0.038 dB | 0.019 dB |
| Model bandwidth | 153.4 kHz | 157.1 kHz | 143.4 kHz |
| Model high-pass corner | 795 Hz | 848 Hz | 769 Hz |
| Model input noise at 16 kHz | 106.4 nV/rtHz | 101.5 nV/rtHz | 120.4 nV/rtHz |

![Model against transistors](model_vs_transistors.png)

The plot is drawn by `python3 scripts/plot_model.py` from the three model folders of the clean-clone run of cb6ec9e, as are the tables above. The model's default parameters are the tt figures of that run.

The long AM records run on the model only (`make am-long`, `doc/am_long.md`). With the typical parameters, the power keyed on and off at 16 kHz for 200 periods and a 1 kHz band-pass about 16 kHz, the SNR is -23.0 dB at 1 nW of available power, -3.0 dB at 10 nW and 17.0 dB at 100 nW (commit 7fc3afe). It rises 20 dB a decade, because the rectified voltage is proportional to the power.

## Plots

![Gain against frequency at the three corners](gain.png)

![Input-referred noise at the three corners](noise.png)

The two sweeps come from `make plots` (`signoff sim signoff/pixel.toml gain_sweep noise_spectrum --corner tt,ss_cold,ff_hot --samples 0`, drawn by `scripts/plot_spectra.py`). Their benches are the chain and noise decks with a wider sweep and no rows, and they agree with CI at 16 kHz. The input noise falls roughly as 1/f up to a few tens of kilohertz and reaches its floor of 75 to 86 nV/rtHz near 350 kHz. At 16 kHz (dotted) it is 99 to 121 nV/rtHz. Beyond the bandwidth it rises again.

![Overload recovery at the three corners](overload.png)

The overload plot comes from the chosen-step runs of `make overload`, drawn by `scripts/plot_overload.py`.

![Wake-up, ready and power-down again at tt](wakeup.png)

![One AM period at tt](chain_am.png)

The wake-up and AM plots come from the tt folders of the clean-clone run of cb6ec9e, drawn by `scripts/plot_runs.py`.

![The placed readout in its pixel](floorplan.png)

![Drawn amplifier core](thz_amplifier_layout.png)

## Limits of use

- The 606 GHz figures lie beyond the range over which the kit's device models are validated. Responsivity, square law and NEP are therefore estimates from the detector's schematic, and should be measured before they are relied on.
- The macro has no power-on reset. The wake logic's synchroniser is cleared only by `pd`, so `pd` must be high while the supplies ramp.
- A strong signal moves the amplifier's input operating point. A 100 mV detector step chopped at 16 kHz for 1 ms asks for about 3 V of differential output, and the pseudo-resistors rectify its edges, so the OTA input common mode rises by up to 161 mV over Vcm. Once the chopping stops it takes 553 to 590 us (tt worst) to come back within 50 mV of Vcm, and it approaches Vcm slowly after that. The headroom is designed for an input within 50 mV of Vcm, so readings taken within 0.6 ms of such an overload are not covered by the results above. We have not simulated whether a reset pulse shortens the recovery. Each figure agreed within 1.1 us and 0.22 mV with a run at a quarter of the time step (`doc/overload.md`).
- The `ibias` source must have real compliance, because the pin opens in power-down.
- The input clamps hold `det` at zero during reset, so a steady (unchopped) RF level present while the pixel wakes is not stored by the reset. At release the output steps by the gain times the rectified voltage (about 6.5 mV at 0.4 uW) and decays with the high-pass. A steady RF level present through the wake-up is not covered by the wake-up figures. At 0.4 uW the output still leaves the 1 mV band after 20 us at the fast corner at 1.32 V and 0 C. With the intended 16 kHz chopping the error at release is the same as without the clamps.
- Noise figures come from `.noise` with the reset switches open. ngspice has no periodic noise analysis, so the clock, which keeps running while the pixel is awake, is absent from them. The AM run simulates the clocked pixel in transient, where the devices are silent.
- The extraction holds capacitance only. No wire resistance or inductance of the readout is simulated, and the pixel's benches join identical fingers of the extraction into one instance with m, which reads the same figures (see the README).
- The logic's box is sized from a stock-flow run that puts the wake logic and the sequencer on one supply. In the pixel the sequencer sits on `vddd_sw` behind the power switch, so a layout of the logic with the sequencer on rails of its own is still to be made, and the readout's `vddd` and `vddd_sw` lines must meet separate rails.
- Pixels abut at the 150 um pitch: Metal5, MIM and the top metals keep 0.82 um from every edge of the readout. A tiled array was checked by a design review's DRC run on the first placement, not on this one; the readout's own row reads the keep-out from its GDS.
- The real-number model's noise is white at its 16 kHz density, so it has no flicker noise and reads too little below a few kilohertz. Its responsivity is the tt figure at every corner, and it has no overload behaviour beyond clipping at the rails.

### Open items

These items stand in `signoff/pending`.

- The 16 kHz gain is 30.03 to 30.28 dB over the corners, inside our own aim of 30 +/- 0.3 dB, but reaches 30.303 dB under mismatch at ss_cold, 0.003 dB over it (the specification's limit is 29 to 31 dB). 36 input units is the only count near 30 dB whose array keeps an exact common centroid.
- The OTA reaches 62.6 to 63.4 dB of open-loop gain (the model bench), not the 66 dB of the plan, because the kit's lv NMOS keeps gm/gds near 30 to 50 at any length. The capacitor ratio (36 units) makes up the loss.
- At ss_cold with the OTA input 50 mV over Vcm the NMOS output cascode keeps 67 to 68 mV to its saturation edge, under the plan's 80 mV.
- The logic's layout with two supplies (above) is not built.
- The wake-up and AM benches have not been repeated at a quarter of their step on the placed readout, and the AM run's convergence record and the crossed corners predate it.
- The model's responsivity comes from the detector's 606 GHz run at tt. That run (about 6 CPU-minutes) is not repeated at ss_cold and ff_hot, where the specification sets no responsivity.
- The model's power-down constant is taken from the pixel started in power-down rather than after a wake cycle (54.8 nA at ff_hot against 55.3 nA after a real power-down).
