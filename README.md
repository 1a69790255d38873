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

The figures below come from the sign-off run that `bash .ci/run` made on a clean clone of commit 68564a2 (`signoff run signoff/amplifier.toml`, then `signoff run signoff/pixel.toml`, 2026-12-20). Both configurations ended SIGNOFF PASS, with every row met and the three planted faults caught. Every pixel bench simulates the amplifier core from its extracted layout (capacitance only) and the detector, bias block, power switch and logic as schematics; the 606 GHz figures are the detector's own schematic, and the model's figures come from the real-number model in Icarus. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), and mc is 10 mismatch samples at the corners named. The logic's rows sit at tt because no analog corner bears on them; the flow times its own slow and fast Liberty corners.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Responsivity, 606 GHz, 0.4 uW | at least 160 V/W | 513.7 V/W | tt | | detector schematic |
| Square law, strong inversion | at most 30% | 25.67% | tt | | detector schematic |
| NEP, 16 kHz (stretch) | at most 500 pW/rtHz | 208.6 pW/rtHz | tt | | core extracted |
| Gain, 16 kHz | 29 to 31 dB | 29.60 dB | ff_hot | 29.60 to 29.87 dB | core extracted |
| Gain, mc (own row) | 29 to 31 dB | 29.58 dB | ff_hot | 29.58 to 29.90 dB | core extracted |
| Gain with the OTA input 50 mV over Vcm (own row) | 29 to 31 dB | 29.57 dB | ff_hot | 29.57 to 29.83 dB; 29.81 to 29.86 dB over mc at ss_cold | core extracted |
| Core gain, amplifier configuration | 29 to 31 dB | 29.60 dB | ff_hot | 29.60 to 29.87 dB | core extracted |
| Bandwidth | at least 50 kHz | 140.9 kHz | ff_hot | 140.9 to 154.9 kHz | core extracted |
| Input noise, 16 kHz | at most 150 nV/rtHz | 121.8 nV/rtHz | ff_hot | 100.2 to 121.8 nV/rtHz | core extracted |
| Phase margin, differential | at least 60 deg | 101.0 deg | ff_hot | 101.0 to 106.6 deg | core extracted |
| Phase margin, reset closed | at least 60 deg | 75.3 deg | ss_cold | 72.6 deg worst over mc | core extracted |
| Phase margin, common mode | at least 45 deg | 60.7 deg | ff_hot | 60.7 to 64.3 deg | core extracted |
| Power | at most 18 uW | 13.44 uW | tt | | core extracted |
| Power-down current after a wake cycle | at most 100 nA | 56.5 nA | ff_hot | vdda 15.4, vddd 40.0, ibias 1.0 nA | core extracted |
| Wake-up | at most 20 us | 7.66 us | ss_cold | 5.57 to 7.66 us | core extracted |
| Wake-up, mc at tt | at most 20 us | 9.61 us | tt | 6.38 to 9.61 us | core extracted |
| AM output against detector times gain | at most 1 dB | 0.437 dB | ff_hot | 0.399 to 0.437 dB | core extracted |
| AM output step | at least 5 mV | 7.53 mV | ff_hot | 7.53 to 16.91 mV | core extracted |
| AM reference error (own row) | at most 2% | 1.03% | ff_hot | 0.86 to 1.03% | detector schematic |
| Model's 16 kHz gain against the transistors | at most 0.5 dB | 0.027 dB | ss_cold | 0.024 to 0.027 dB | model against core extracted |
| Sequencer bench, failed checks | 0 | 0 | tt | 80 checks (at least 20) | RTL with the model |
| Reset test, unknown outputs | 0 | 0 | tt | RTL and gate netlists | Icarus |
| Flow, setup slack (5% derate) | at least 0 ns | 299.3 ns | slow | 299.7 ns at fast | stock OpenROAD flow |
| Flow, hold slack (5% derate) | at least 0 ns | 0.109 ns | fast | 0.332 ns at slow | stock OpenROAD flow |
| Flow, routing violations | 0 | 0 | | | stock OpenROAD flow |
| OTA input DC against Vcm (own row) | at most 50 mV | 2.03 mV | ff_hot | 0.67 to 2.03 mV | core extracted |
| Output common mode against Vcm (own row) | at most 50 mV | 24.3 mV | ff_hot | 32.9 mV worst over mc | core extracted |
| Step at reset release, mc (own row) | at most 2 mV | 1.26 mV | ff_hot | 0.014 to 1.26 mV | core extracted |
| Reset switch Ron, mc (own row) | at most 5 kOhm | 3.10 kOhm | ss_cold | 0.31 to 3.10 kOhm | core extracted |

After that run two commits changed code: the model bench now raises `pd` one nanosecond after time zero, and the sequencer bench prints "state reached" on a check that passes. A second clean-clone `.ci/run` on commit 3c5f885, which holds both, ended SIGNOFF PASS on both configurations with the same table of figures.

The gain sits 0.1 dB under its 30 +/- 0.3 dB aim at ff_hot, and the OTA's open-loop gain is 62.4 to 63.2 dB against the plan's 66 dB; both are listed in `signoff/pending`. The detector's 606 GHz responsivity was also run at a quarter of its step (400 and 800 steps a period, `signoff sim signoff/pixel.toml detector_rf --corner tt --samples 0 --at steps=400` on commit 05c4cdf): 508.6 V/W, 1.0% under the figure above. The overload recovery (`doc/overload.md`), the long AM records on the model (`doc/am_long.md`), the AM run's convergence (`doc/am_reference.md`) and each block's shortest bench at the crossed corners (`doc/crossed_corners.md`) are recorded apart from CI. `doc/datasheet.md` collects them.

Run times in that clean-clone run, from the run folders' file times, on 8 cores shared by every run of the configuration:

| Bench | Each run |
|---|---|
| chain_am (command bench, three decks) | 47 to 49 minutes a corner |
| wakeup | 13 to 14 minutes a corner or sample |
| nep (command bench) | 9 minutes |
| detector_rf | 8 minutes |
| model (command bench) | 3 minutes a corner |
| sequencer_flow | 2 minutes |
| square_law, chain_ac, chain_noise, loop_dm, loop_cm, reset_release, headroom, sequencer_tb, sequencer_reset | under 1 minute a corner or sample |

The whole `.ci/run` took 71 minutes (4172 s in the pixel configuration's spec check; 64 minutes in the second run), well over the 30-minute aim, because the AM run alone fills most of that time; the amplifier configuration took under 2 minutes.

![Wake-up, ready and power-down again at tt](doc/wakeup.png)

![AM period at tt](doc/chain_am.png)

The two plots come from the clean-clone run's tt folders, drawn by `python3 scripts/plot_runs.py build/signoff/pixel/spec`.

## Drawn core

![Drawn amplifier core](doc/thz_amplifier_layout.png)

The core is mirror-symmetric about its vertical axis, with the gatep half of the circuit on the left. The input pair sits in one row of four units a side, each two fingers of 17.5 um, in the order ABBABAAB with a dummy finger at each end, so both halves share one centroid on the axis. The CMFB pairs share its row, in wells of their own. The cascodes, the CMFB pairs, the CMFB diode and the steered sinks are also drawn as a few wide fingers. Mirrors of the bias block keep its 2 um finger width, because the kit's current per um changes with finger width (an NMOS finger of 10.6 um at 4 um length carries 29% more per um than one of 2 um). The folding sinks therefore stay in two rows of interdigitated two-finger units, and the tail and the PMOS sources keep their fingers. The core measures 235.2 by 241.4 um, and its extraction holds 175 transistors (240 before this arrangement). The capacitor array holds 36 input units and one feedback unit a side in a point-symmetric pattern with a ring of dummies. Every gate track has a supply track beside it, and the reset lines run outermost. The plot is drawn from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/thz_amplifier.gds doc/thz_amplifier_layout.png --width 700`.

## Use

The tools are ngspice, Yosys, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the plots, KLayout's Python module for the layout plot), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the logic into kit-cell SPICE and draws the core into `build/layout/thz_amplifier.gds` |
| `make test` | the unit tests that CI calls |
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
