# oss_thz_pixel_readout

`thz_pixel` is the per-pixel front end of a 606 GHz camera on IHP SG13G2. A differential NMOS pair with zero drain bias rectifies the antenna's RF by resistive self-mixing, and a 30 dB capacitive-feedback amplifier around a PMOS-input folded-cascode OTA brings the rectified voltage out as a differential voltage. A dark copy of the detector drives the amplifier's other input, so both inputs see the same source impedance. A bias block mirrors one bench current into every branch and sets the detector's gate bias with a replica. A sequencer in kit standard cells brings the pixel out of power-down. The macro uses sg13_lv devices at 1.08 to 1.32 V, from 0 to 70 C.

```
 antenna              detector                          amplifier (drawn core)
          rf_p ──┬── M1 ── d1 ── Rd1 ──┐              ┌── Cin ──┬─[ OTA ]─┬── outp
                 C1 + Rc1 (g1 to d1)    ├── det ───────┤   Cf, pseudo-R, reset   1 pF
          rf_n ──┴── M2 ── d2 ── Rd2 ──┘              │   CMFB (DDA)            1 pF
          vgb ── dark detector (gates on vgb) ── dark ─└── Cin ──┴─────────┴── outn
 center tap ── vgb ◄── replica ◄── bias ◄── ibias
 pd, clk ──► wake (vddd) ──► header ──► sequencer (vddd_sw) ──► wake ──► en, rst, ready
```

The amplifier core (`thz_amplifier`: OTA, CMFB, input and feedback capacitors, pseudo-resistors, reset switches and their inverter) is drawn by `layout/thz_amplifier.tcl` and every pixel bench simulates its extracted netlist. The detector, bias block, power switch and logic stay schematic. The detector's 606 GHz figures use device models beyond their validated range.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vddd | supply | 1.08 to 1.32 V, at the same voltage |
| vss | ground | common ground, the detector's source |
| rf_p, rf_n | input | detector gates, the antenna's terminals |
| vgb | output | gate bias for the antenna's center tap |
| ibias | input | 250 nA into the pin, open in power-down |
| pd | input | power-down, active high, asynchronous; must be high while the supplies ramp |
| clk | input | 1 MHz clock |
| ready | output | output valid, low in power-down |
| outp, outn | output | differential output, common mode near 0.4 of vdda, 1 pF load each |

## Results

The figures below come from the sign-off run that `bash .ci/run` made on a clean clone of commit b62eebd (2026-12-21, 8 cores), in which both configurations ended SIGNOFF PASS, with every row met and the four planted faults of the pixel and the one of the core caught. Every pixel bench simulates the amplifier core from its extracted layout (capacitance only) and the detector, bias block, power switch and logic as schematics; the 606 GHz figures are the detector's own schematic, and the model's figures come from the real-number model in Icarus. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), and mc is 10 mismatch samples at the corners named. The logic's rows sit at tt because no analog corner bears on them; the flow times its own slow and fast Liberty corners.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Responsivity, 606 GHz, 0.4 uW | at least 160 V/W | 513.7 V/W | tt | | detector schematic |
| Square law, strong inversion | at most 30% | 25.67% | tt | | detector schematic |
| NEP, 16 kHz (stretch) | at most 500 pW/rtHz | 207.2 pW/rtHz | tt | | core extracted |
| Gain, 16 kHz | 29 to 31 dB | 29.69 dB | ff_hot | 29.69 to 29.95 dB | core extracted |
| Gain, mc (own row) | 29 to 31 dB | 29.67 dB | ff_hot | 29.67 to 29.97 dB | core extracted |
| Gain with the OTA input 50 mV over Vcm (own row) | 29 to 31 dB | 29.66 dB | ff_hot | 29.66 to 29.91 dB; 29.89 to 29.93 dB over mc at ss_cold | core extracted |
| Core gain, amplifier configuration | 29 to 31 dB | 29.69 dB | ff_hot | | core extracted |
| Bandwidth | at least 50 kHz | 141.0 kHz | ff_hot | 141.0 to 154.6 kHz | core extracted |
| Input noise, 16 kHz | at most 150 nV/rtHz | 121.3 nV/rtHz | ff_hot | 99.4 to 121.3 nV/rtHz | core extracted |
| Phase margin, differential | at least 60 deg | 100.8 deg | ff_hot | 100.8 to 106.7 deg | core extracted |
| Phase margin, reset closed | at least 60 deg | 80.4 deg | ff_hot | 80.2 deg worst over mc | core extracted |
| Phase margin, common mode | at least 45 deg | 61.4 deg | ff_hot | 61.4 to 64.6 deg | core extracted |
| Power | at most 18 uW | 13.35 uW | tt | | core extracted |
| Power-down current after a wake cycle | at most 100 nA | 56.1 nA | ff_hot | vdda 15.7, vddd 39.4, ibias 1.0 nA | core extracted |
| Wake-up | at most 20 us | 6.71 us | ss_cold | 5.27 to 6.71 us | core extracted |
| Wake-up, mc at tt | at most 20 us | 11.35 us | tt | 5.98 to 11.35 us | core extracted |
| AM output against detector times gain | at most 1 dB | 0.474 dB | ff_hot | 0.451 to 0.474 dB | core extracted |
| AM output step | at least 5 mV | 7.58 mV | ff_hot | 7.58 to 16.97 mV | core extracted |
| AM reference error (own row) | at most 2% | 1.05% | ff_hot | 0.93 to 1.05% | detector schematic |
| Model's 16 kHz gain against the transistors | at most 0.5 dB | 0.026 dB | ss_cold | 0.019 to 0.026 dB | model against core extracted |
| Model's own 16 kHz gain (own row) | 29 to 31 dB | 29.67 dB | ff_hot | 29.67 to 29.92 dB | model |
| Sequencer bench, failed checks | 0 | 0 | tt | 80 checks (at least 20) | RTL with the model |
| Reset test, unknown outputs | 0 | 0 | tt | RTL and gate netlists | Icarus |
| Flow, setup slack (5% derate) | at least 0 ns | 299.3 ns | slow | 299.7 ns at fast | stock OpenROAD flow |
| Flow, hold slack (5% derate) | at least 0 ns | 0.118 ns | fast | 0.349 ns at slow | stock OpenROAD flow |
| Flow, routing violations | 0 | 0 | | | stock OpenROAD flow |
| OTA input DC against Vcm (own row) | at most 50 mV | 4.51 mV | ff_hot | 1.27 to 4.51 mV | core extracted |
| Output common mode against Vcm (own row) | at most 50 mV | 27.0 mV | ff_hot | 36.2 mV worst over mc | core extracted |
| Step at reset release, mc (own row) | at most 2 mV | 0.36 mV | ff_hot | 0.001 to 0.36 mV | core extracted |
| Reset switch Ron, mc (own row) | at most 5 kOhm | 2.74 kOhm | ss_cold | 0.31 to 2.74 kOhm | core extracted |

Under the planted faults the same run caught every one: doubled_cf and tail_mirror_at_unity fail the gain row, tail_mirror_model fails the model's own gain (-18.3 to -20.1 dB), early_ready fails the sequencer bench, and cross_wired_finger fails the core's LVS. The mismatch figures are not sample for sample comparable with earlier runs, because the drawn core, the bias block, the logic and the input clamps changed the order of the instances that draw their mismatch.

The gain sits 0.015 dB under its 30 +/- 0.3 dB aim at ff_hot, and the OTA's open-loop gain is 62.6 to 63.4 dB (the model bench) against the plan's 66 dB; both are listed in `signoff/pending`. The detector's 606 GHz responsivity was also run at a quarter of its step (400 and 800 steps a period, `signoff sim signoff/pixel.toml detector_rf --corner tt --samples 0 --at steps=400` on commit 05c4cdf): 508.6 V/W, 1.0% under the figure above; the detector has not changed since. The wake-up bench at a quarter of its new 50 ns cap agreed within 0.05% at every corner (`--at tstep=12.5n`), and the AM run at tt with the new settings read 0.4624 dB and 11.649 mV against 0.4621 dB and 11.650 mV with the old 5 ns cap and chgtol = 1e-16 (`signoff sim signoff/pixel.toml chain_am --corner tt --samples 0`, on commits aa99eda and 736c9b5, before the input clamps). The overload recovery (`doc/overload.md`), the long AM records on the model (`doc/am_long.md`), the AM run's convergence (`doc/am_reference.md`) and each block's shortest bench at the crossed corners (`doc/crossed_corners.md`) are records made apart from CI on earlier commits, before the core was redrawn and the step guide moved to 100 fF capacitors with the default chgtol (which reads the detector alone within 0.003% of the old guide); they were not rerun. `doc/datasheet.md` collects them.

## Sign-off time

The same clean-clone run took 27 min 52 s of wall time and 179.2 CPU-minutes (the shell's `times` over the whole `.ci/run`, which prints both at its end), against 60 minutes and 290 CPU-minutes for commit 3ca5d65. By its CPU time a 2-core machine would need about 90 minutes, within CI's 120; no run was made on 2 cores. A later clean-clone run of e7b2faa, whose changes after b62eebd are documents, the pending list and the model's default parameters, also ended SIGNOFF PASS on both configurations, in 30 min 29 s and 184.0 CPU-minutes while a `make chain-am` from another fresh clone ran beside it on the same machine. CI starts every run of the pixel's sign-off at once on 8 cores or more and the AM transients take a raised priority, so the AM run's three corners set the wall time and the other runs share the remaining cores; the wall times below are therefore longer than each run needs alone.

| Bench | Each run, wall in the shared run | CPU of one run alone |
|---|---|---|
| chain_am (command bench, three decks) | 26 minutes a corner | 24 minutes at tt (transient) |
| wakeup | 17 minutes a corner or sample | 3 minutes |
| nep (command bench) | 21 minutes | |
| detector_rf | 21 minutes | |
| sequencer_flow | 9 minutes | |
| model (command bench) | 6 minutes a corner | 1.7 minutes at tt |
| square_law | 4 minutes | |
| chain_ac, chain_noise, loop_dm, loop_cm, reset_release, headroom | under 1.5 minutes a corner or sample, one loop_dm sample 8 minutes | |
| sequencer_tb, sequencer_reset | under 0.2 minutes | |

The pixel's specification check took 1574 s and its faults 73 s; the amplifier configuration ran beside it and passed in about 3 minutes (DRC 121 s, then its fault 69 s). Each lever was measured before it was chosen:

| Lever | Measure | Before | After |
|---|---|---|---|
| Cause of the timestep stall found: breakpoints at every clock and pd edge, 50 ns cap, default chgtol | wake-up bench at tt, one run | 25,400 points, 9.8 min | 7,800 points, 3.0 min |
| the same | AM run at tt, one run | 100,300 points, 36.1 min | 83,500 points, 22.5 min |
| Core drawn with fewer, wider fingers | MOS instances of the extracted core; 3 us profile deck of the awake pixel, run side by side | 240; 107.7 s | 175; 84.9 s |
| Sequencer on four flip-flops (Gray path); bias unit groups as stacks | logic transistors; profile deck, run apart | 382; 136.3 s | 320; 112.1 s |
| AM gain and reference decks beside the transient | AM run | 2.3 min of reference first | none |
| Model bench's decks and model runs side by side | model bench at tt | 2 min 24 s | 59 s |
| Every run started at once, AM transients at raised priority | start of the AM run in the sign-off | 12 to 19 min | at once |
| KLU in place of Sparse 1.3 | profile deck, run side by side | | 3% faster; not used |

`doc/failures.md` keeps each lever's figures, the ones that did not work and the failures met on the way (the wake-up under mismatch that the input clamps mended, and the operating point and the release at ss_cold).

![Wake-up, ready and power-down again at tt](doc/wakeup.png)

![AM period at tt](doc/chain_am.png)

The two plots come from the clean-clone run's tt folders, drawn by `python3 scripts/plot_runs.py build/signoff/pixel/spec` (commit b62eebd).

## Drawn core

![Drawn amplifier core](doc/thz_amplifier_layout.png)

The core is mirror-symmetric about its vertical axis, with the gatep half of the circuit on the left. The input pair sits in one row of four units a side, each two fingers of 17.5 um, in the order ABBABAAB with a dummy finger at each end, so both halves share one centroid on the axis. The CMFB pairs share its row, in wells of their own. The cascodes, the CMFB pairs, the CMFB diode and the steered sinks are also drawn as a few wide fingers. Mirrors of the bias block keep its 2 um finger width, because the kit's current per um changes with finger width (an NMOS finger of 10.6 um at 4 um length carries 29% more per um than one of 2 um). The folding sinks therefore stay in two rows of interdigitated two-finger units, and the tail and the PMOS sources keep their fingers. The core measures 235.2 by 241.4 um, and its extraction holds 175 transistors (240 before this arrangement). The capacitor array holds 36 input units and one feedback unit a side in a point-symmetric pattern with a ring of dummies. Every gate track has a supply track beside it, and the reset lines run outermost. The plot is drawn from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/thz_amplifier.gds doc/thz_amplifier_layout.png --width 700`.

## Use

The tools are ngspice, Yosys, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the plots, KLayout's Python module for the layout plot), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the logic into kit-cell SPICE and draws the core into `build/layout/thz_amplifier.gds` |
| `make test` | the unit tests that CI calls |
| `make sizes` | prints each drawn block's width, height and area from its GDS |
| `make chain-am` | the whole-pixel AM run at tt |
| `make am-reference` | the AM run's convergence check at every corner, written to `doc/am_reference.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/crossed_corners.md` |
| `make am-long` | 200 AM periods with noise on the real-number model, band-pass SNR written to `doc/am_long.md` |
| `make overload` | the overload recovery at the three corners, written to `doc/overload.md` and `doc/overload.png` |
| `make plots` | the gain and noise sweeps at the three corners, drawn into `doc/gain.png` and `doc/noise.png` |
| `bash .ci/run` | installs what it needs, builds, runs the tests and then `signoff run` on `signoff/amplifier.toml` and `signoff/pixel.toml` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: leaf cells, the amplifier core, the front end and the pixel |
| layout | the Magic script of the amplifier core |
| rtl | the wake logic, the sequencer and the wrapper that the place-and-route flow takes, in SystemVerilog |
| model | the pixel's real-number model in SystemVerilog |
| flow | the stock OpenROAD flow's configuration, constraints and timing script for the logic |
| benches | ngspice decks, one a bench, the bench sources, the logic testbenches, and the crossed corners' configuration |
| scripts | synthesis, netlist conversion, the measurement code that the benches run, plots and reports |
| signoff | the two configurations, the locked limits and the list of open items |
| tests | pytest tests and the planted faults |
| doc | the datasheet, the design review table, the failure notes, the AM, long-AM, overload and crossed-corner records, and the plots |

`build/` holds generated files: `make` synthesises the logic into `build/thz_wake.sp` and `build/thz_sequencer.sp`, which the pixel includes, and writes the core's GDS under `build/layout/`.
