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

The readout (`thz_readout`: the amplifier core, the bias block and the power switch that heads the sequencer's supply) is drawn to the reference array's 150 um pitch beside a box kept free for the antenna, and every pixel bench simulates it from its extracted layout, the routes between its blocks included. The detectors and the logic stay schematic and gate netlists, in boxes of their own that the readout keeps free. The detector's 606 GHz figures use device models beyond their validated range.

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

## Floorplan in the array

![The placed readout in its pixel](doc/floorplan.png)

A pixel of the reference array ("A 600-GHz CMOS Focal-Plane Array for Terahertz Imaging Applications", Sections II and III) is 150 by 150 um, with a folded dipole of 90 um in the top metal fed at its centre. The readout takes that pitch. The antenna box (110 by 40 um along the top edge) holds no device, no MIM and nothing above Metal2, and NoMetFiller keeps the chip's metal fill out of it. The detectors sit in their own box of 40 by 11.5 um at the feed, in the middle of the antenna box's lower side, with the core's inputs at the box's lower edge. The core fills the 110 um below the antenna box, and the bias block, the power switch and the logic share the 40 um strip beside it, with the detector's gate-bias replica at the level of the detectors. Metal5, MIM and the top metals keep 0.82 um from every edge of the pixel, half of TopMetal1's spacing, so pixels abut at their pitch; the core therefore starts 0.85 um in. A channel of vertical Metal2 and Metal4 tracks between the core and the strip carries the bias lines, the supplies, `en` and `rst`, and `vgb` runs straight from the replica to the detectors' box. `layout/thz_readout_floorplan.txt` gives every box; `signoff/readout.toml` signs the placed readout off with DRC, LVS, a gain row on its extraction and rows that read the boxes from its GDS. The plot is drawn from the built GDS by `python3 scripts/plot_floorplan.py build/layout/thz_readout.gds layout/thz_readout_floorplan.txt doc/floorplan.png`.

| Block | Before | After | MIM |
|---|---|---|---|
| Amplifier core (`thz_amplifier`) | 235.2 x 241.4 um (56,777 um2) | 106.2 x 98.0 um (10,411 um2) | 4,915 um2 |
| Bias block (`thz_bias`) | schematic | 40.0 x 78.9 um (3,157 um2) | 421 um2 |
| Power switch (`thz_power_switch`) | schematic | 38.0 x 29.0 um (1,102 um2) | 665 um2 |
| Logic (`thz_control`, stock flow) | 100 x 100 um die with TopMetal rings | 34.08 x 20.58 um die, nothing above Metal4 | none |
| Placed readout (`thz_readout`) with its boxes | not placed; the core alone was 235.2 x 241.4 um | 150.0 x 149.85 um | 6,001 um2 |

The drawn blocks' sizes and MIM areas are read from their GDS by `make sizes`, which rounds the readout's height of 149.85 um (its own row's figure) to 149.8 um, and the logic's die comes from the flow's run in the clean-clone sign-off of cb6ec9e. The "before" column gives the blocks as they stood for the clean-clone sign-off of b62eebd, when only the core was drawn. A pixel therefore holds 6,001 um2 of MIM, of which the core's dummy ring and inner dummies take 1,884 um2. The kit recommends at most 174,800 um2 of MIM a chip (rule MIM.gR), so the recommendation allows 29 pixels (a 5 by 5 array as the largest square), or 24 with the column's 0.8 pF at each output. A narrower dummy ring or less decoupling on `vddd_sw` would raise it.

## Results

The figures below come from the sign-off run that `bash .ci/run` made on a clean clone of commit cb6ec9e (2026-12-21, 8 cores), in which all five configurations ended SIGNOFF PASS, with every row met and every planted fault caught: the pixel's four (doubled_cf and tail_mirror_at_unity fail the gain row, tail_mirror_model the model's own gain, early_ready the sequencer bench), the core's cross_wired_finger and the bias block's divider_unit_left_out (both fail LVS). Every pixel bench simulates the placed readout from its extracted layout (capacitance only, the routes between the blocks included; a deck that takes the core or the bias block alone takes its own extraction) and the detectors and the logic as a schematic and kit-cell gate netlists; the 606 GHz figures are the detector's own schematic, and the model's figures come from the real-number model in Icarus. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), and mc is 10 mismatch samples at the corners named. The logic's rows sit at tt because no analog corner bears on them; the flow times its own slow and fast Liberty corners.

| Row | Limit | Worst | Where | Range | Before the readout was drawn |
|---|---|---|---|---|---|
| Responsivity, 606 GHz, 0.4 uW | at least 160 V/W | 513.7 V/W | tt | | 513.7 V/W |
| Square law, strong inversion | at most 30% | 25.67% | tt | | 25.67% |
| NEP, 16 kHz (stretch) | at most 500 pW/rtHz | 206.3 pW/rtHz | tt | | 207.2 |
| Gain, 16 kHz | 29 to 31 dB | 30.28 dB | ss_cold | 30.03 to 30.28 dB | 29.69 to 29.95 |
| Gain, mc (own row) | 29 to 31 dB | 30.30 dB | ss_cold | 30.01 to 30.30 dB | 29.67 to 29.97 |
| Gain with the OTA input 50 mV over Vcm (own row) | 29 to 31 dB | 30.13 dB | ss_cold | 29.92 to 30.13 dB; 30.10 to 30.15 dB over mc at ss_cold | 29.66 to 29.91 |
| Core gain, amplifier configuration | 29 to 31 dB | 30.28 dB | ss_cold | 30.03 to 30.28 dB | 29.69 to 29.95 |
| Gain of the placed readout, readout configuration (own row) | 29 to 31 dB | 30.28 dB | ss_cold | 30.03 to 30.28 dB | |
| Bandwidth | at least 50 kHz | 144.1 kHz | ff_hot | 144.1 to 155.3 kHz | 141.0 to 154.6 |
| Input noise, 16 kHz | at most 150 nV/rtHz | 121.1 nV/rtHz | ff_hot | 98.7 to 121.1 nV/rtHz | 99.4 to 121.3 |
| Phase margin, differential | at least 60 deg | 101.2 deg | ff_hot | 101.2 to 107.5 deg | 100.8 to 106.7 |
| Phase margin, reset closed | at least 60 deg | 79.0 deg | ff_hot | 78.8 deg worst over mc | 80.4; 80.2 over mc |
| Phase margin, common mode | at least 45 deg | 60.0 deg | ff_hot | 60.0 to 61.3 deg | 61.4 to 64.6 |
| Power | at most 18 uW | 14.45 uW | tt | | 13.35 |
| Power-down current after a wake cycle | at most 100 nA | 55.3 nA | ff_hot | vdda 14.9, vddd 39.4, ibias 1.0 nA | 56.1 |
| Wake-up | at most 20 us | 6.71 us | ss_cold | 5.22 to 6.71 us | 5.27 to 6.71 |
| Wake-up, mc at tt | at most 20 us | 12.09 us | tt | 5.99 to 12.09 us | 5.98 to 11.35 |
| AM output against detector times gain, 170 mV EMF | at most 1 dB | 0.252 dB | tt | 0.159 to 0.252 dB | 0.451 to 0.474 |
| AM output step | at least 5 mV | 8.10 mV | ff_hot | 8.10 to 18.28 mV | 7.58 to 16.97 |
| AM reference error (own row) | at most 2% | 1.05% | ff_hot | 0.94 to 1.05% | 0.93 to 1.05 |
| Model's 16 kHz gain against the transistors | at most 0.5 dB | 0.038 dB | ss_cold | 0.010 to 0.038 dB | 0.019 to 0.026 |
| Model's own 16 kHz gain (own row) | 29 to 31 dB | 30.25 dB | ss_cold | 30.05 to 30.25 dB | 29.67 to 29.92 |
| Sequencer bench, failed checks | 0 | 0 | tt | 80 checks (at least 20) | 0 |
| Reset test, unknown outputs | 0 | 0 | tt | RTL and gate netlists | 0 |
| Flow, setup slack (5% derate) | at least 0 ns | 299.3 ns | slow | | 299.3 |
| Flow, hold slack (5% derate) | at least 0 ns | 0.124 ns | fast | | 0.118 |
| Flow, routing violations | 0 | 0 | | | 0 |
| Flow, shapes on TopMetal1, TopMetal2 and their vias (own row) | 0 | 0 | | | 366 |
| OTA input DC against Vcm (own row) | at most 50 mV | 3.19 mV | ff_hot | 0.78 to 3.19 mV | 1.27 to 4.51 |
| Output common mode against Vcm (own row) | at most 50 mV | 26.8 mV | ff_hot | 33.6 mV worst over mc | 27.0; 36.2 over mc |
| Step at reset release, mc (own row) | at most 2 mV | 0.41 mV | ff_hot | 0.003 to 0.41 mV | 0.001 to 0.36 |
| Reset switch Ron, mc (own row) | at most 5 kOhm | 2.80 kOhm | ss_cold | 0.31 to 2.80 kOhm | 0.31 to 2.74 |
| Core width and height, amplifier configuration (own rows) | at most 110 um | 106.2 and 98.0 um | | | 235.2 and 241.4 |
| Vcm as a share of vdda, bias configuration (own row) | 37.6 to 44.5% | 39.65% | ff_hot | 39.65 to 41.25% | |
| vddd current in power-down, power switch configuration (own row) | at most 44 nA | 0.50 nA | ff_hot | | |
| Readout width and height with its boxes, readout configuration (own rows) | at most 150 um | 150.0 and 149.85 um | | | |
| Devices, MIM and metal above Metal2 in the antenna box; antenna box open to fill; readout shapes in the detector and logic boxes or outside the pixel; boxes overlapping or outside the pixel; Metal5, MIM and top metals within 0.82 um of the pixel's edge (own rows) | 0 um2 each | 0 um2 each | | | |

The "before" column is the clean-clone sign-off of b62eebd, when only the 235 um core was drawn. Four figures moved by more than their noise. The gain rose by 0.34 dB, because the compact core couples 4.4 fF from each gate to its output against 8 to 10 fF before (36 input units stay, the only count near 30 dB whose centroid can be exact). It now sits inside its 30 +/- 0.3 dB aim at every corner but reaches 30.303 dB under mismatch at ss_cold. The power rose by 1.1 uW, because the bias block's Vcm divider is now 26 rhigh units of 811 kOhm (1.5 uA against 0.58 uA). The AM comparison fell from 0.47 to 0.25 dB with the new core, and the common-mode margin from 61.4 to 60.0 deg. The mismatch figures are not sample for sample comparable with earlier runs, because the drawn blocks and the joined fingers changed the instances that draw their mismatch.

The OTA's open-loop gain is 62.6 to 63.4 dB (the model bench) against the plan's 66 dB, the gain under mismatch goes 0.003 dB past its aim at ss_cold (30.303 dB in the run of c380955), and the NMOS output cascode keeps 67 to 68 mV to its saturation edge at ss_cold against the plan's 80 mV; these stand in `signoff/pending`. The detector's 606 GHz responsivity was also run at a quarter of its step (400 and 800 steps a period, on commit 05c4cdf): 508.6 V/W, 1.0% under the figure above; the detector has not changed since. The wake-up bench was last repeated at a quarter of its 50 ns cap, and the AM run with its former 5 ns cap, before the readout was drawn. The wake-up figures agreed within 0.05% at every corner (`--at tstep=12.5n`), and the AM run at tt read 0.4624 dB and 11.649 mV against 0.4621 dB and 11.650 mV with the old 5 ns cap and chgtol = 1e-16 (commits aa99eda and 736c9b5, before the input clamps). No such run of the placed readout is recorded, and the item stands in `signoff/pending`.

The overload recovery (`doc/overload.md`) and the gain and noise plots were rerun on a clone of 1276fb7, and the long AM records on the model (`doc/am_long.md`) on 7fc3afe, whose designs are that of cb6ec9e. The AM run's convergence (`doc/am_reference.md`, commit 973939c) and each block's shortest bench at the crossed corners (`doc/crossed_corners.md`, commit 1305cb0) were not rerun. They predate the drawn readout, and the AM record also the step settings of today's AM run (the step guide's 100 fF capacitors with the default chgtol and a 50 ns cap, which read the detector alone within 0.003% of the old guide); both stand in `signoff/pending`. Each record names the commit it ran on, and `doc/datasheet.md` collects them.

## Sign-off time

The same clean-clone run took 27 min 36 s of wall time and 178.9 CPU-minutes on 8 cores (the shell's `times` over the whole `.ci/run`, which prints both at its end), against 27 min 52 s and 179.2 CPU-minutes for b62eebd with only the core drawn. No run of the placed readout was made on 2 cores. The last one, of 561f81b at 206.5 CPU-minutes, took 105 min 43 s, so by its 178.9 CPU-minutes this run would need about 90 minutes there, within CI's 120. CI starts every run of the pixel's sign-off at once on 8 cores or more and the AM transients take a raised priority, so the AM run's three corners set the wall time and the other runs share the remaining cores. The drawn blocks' four configurations run one after another beside it. A later clean-clone run of c380955, whose changes after cb6ec9e are documents, plots, the pending list, the model's default parameters and the AM deck's progress printing (off in the sign-off), ended SIGNOFF PASS on all five configurations with the same figures, in 24 min 53 s and 158.1 CPU-minutes on 8 cores; its wake-up, AM, model and logic plots are the same files byte for byte.

The extracted bias block alone made every whole-pixel run 14 to 22% slower, because Magic extracts every finger as a device (87 transistors against 38 in the schematic). The pixel's configuration therefore simulates each drawn block from Magic's extraction with identical fingers joined into one instance with m (`scripts/merge_fingers.py`, `make extracted`): the core's 171 transistors become 71 instances and the bias block's 87 become 53. Joined copies are exactly parallel in a capacitance-only extraction and the kit scales an instance's mismatch with 1/sqrt(m l w), so the figures are the same (chain_ac at every corner to the printed digit, a wake-up run at tt 5.983 us and 14.454 uW either way), and each block's own configuration still signs off Magic's extraction as it is. Fingers joined into one multi-finger instance (ng) were tried first and moved the gain by 0.045 dB, because the kit's model then gives a different gate capacitance.

| Run | CPU of one run alone | Wall in the shared run |
|---|---|---|
| chain_am (command bench, three decks) | 24 minutes at tt (transient), measured before the readout was drawn | 26 minutes a corner |
| wakeup | 3.4 minutes at tt (4.1 with the fingers unjoined) | 17 minutes a corner or sample |
| nep (command bench) | 6.4 minutes | |
| detector_rf | 6.3 minutes | |
| sequencer_flow | 1.5 minutes | |
| model (command bench) | 1.7 minutes at tt | |
| square_law | 0.6 minutes | |
| chain_ac, loop_dm, headroom, reset_release | 0.1 to 0.2 minutes a corner or sample | |
| `signoff run signoff/amplifier.toml` (DRC, LVS, core_gain, the size rows, one fault) | 0.9 minutes | 4 minutes |
| `signoff run signoff/bias.toml` (DRC, LVS, vcm_fraction, one fault) | 0.9 minutes | 4 minutes |
| `signoff run signoff/power_switch.toml` (DRC, LVS, switch_pd_current) | 1.7 minutes | 5.5 minutes |
| `signoff run signoff/readout.toml` (DRC, LVS, readout_gain, the box rows) | 0.8 minutes | 2.5 minutes |

The pixel's specification check took 1516 s and its faults 83 s in the shared run. `doc/failures.md` keeps each lever's figures and the failures met on the way.

![Wake-up, ready and power-down again at tt](doc/wakeup.png)

![AM period at tt](doc/chain_am.png)

The two plots come from the tt folders of the clean-clone run of cb6ec9e, drawn by `python3 scripts/plot_runs.py build/signoff/pixel/spec`.

## Drawn blocks

![Drawn amplifier core](doc/thz_amplifier_layout.png)

The core is mirror-symmetric about its vertical axis, with the gatep half of the circuit on the left, and measures 106.2 by 98.0 um, with nothing drawn above 98 um, so the detector box stays clear. The input pair sits in one row of four units a side, each two fingers of 17.5 um, in the order ABBABAAB with a dummy finger at each end, so both halves share one centroid. The CMFB pairs share its row in wells of their own. The cascodes, the CMFB pairs, the CMFB diode and the steered sinks are drawn as a few wide fingers. Mirrors of the bias block keep its 2 um finger width, because the kit's current per um changes with finger width (an NMOS finger of 10.6 um at 4 um length carries 29% more per um than one of 2 um). The folding sinks are therefore four rows of ten interdigitated two-finger units, and the tail and the PMOS sources keep their fingers. Rows face each other in pairs across shared channels of Metal3 tracks, and every gate track has a supply track between it and any output track. The capacitor array holds 36 input units and one feedback unit a side in a point-symmetric pattern with a ring of dummies (120 units, 4,915 um2 of MIM). It lies over the rows, on a vss plane of Metal4 split into strips for the kit's slit rule, with openings only for the plates' leads. The extraction holds 171 transistors. The plot is drawn from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/thz_amplifier.gds doc/thz_amplifier_layout.png --width 700`.

The bias block (`layout/thz_bias.tcl`) measures 40.0 by 78.9 um, with every port but `ibias` on Metal3 at its left edge. Its devices stand in rows, each with a substrate or well tap under it and a channel of Metal3 tracks above. The ibias diodes and the mirrors they feed lie in two rows of single 2 by 4 um fingers, the stacks' upper halves in one row and lower halves in the other, each in the order N1 D N2 N2 D N1, so every mirror shares its diode's centroid. The Vcm divider is one array of 26 rhigh units of 0.5 by 9.3 um in a guard ring, with a dummy at each end and a vss plate of Metal1 over the units. Its spread over the corners cancels the supply's, so Vcm and the folding-node tap stay within 1.2 mV of the old rppd divider's at every corner. The detector replica sits beside the `vgb` port under its 0.44 pF capacitor, the pseudo-resistor replica stands as four columns of eight fingers, and its 4 nA sink is two 41 um devices in series (a 100 um device does not fit, and four 25 um devices carried 28% less at tt because each device's ends add their own share of threshold).

The power switch (`layout/thz_power_switch.tcl`) measures 38.0 by 29.0 um: the discharge NMOS (0.3 by 2 um) and the header PMOS side by side at the lower left, and the 1 pF decoupling capacitor of `vddd_sw` (24.8 by 26.8 um, narrow enough to keep its plates clear of the next pixel's core) over the rest, all four ports at its left edge.

The logic (`thz_control`: the wake logic and the sequencer) is placed and routed by the kit's stock OpenROAD flow on a die of 34.08 by 20.58 um, its 38 cells (564 um2, with the clock tree and hold buffers) in five rows at 93%. Its own power grid of Metal1 rails and Metal4 straps replaces the platform's TopMetal rings, and routing stops at Metal4, so the antenna's layers stay free (own row `flow_top_metal`). `en` and `rst` leave its left edge towards the core, and `clk`, `pd` and `ready` sit on its right edge. The flow puts both of the logic's domains on one supply, while in the pixel the sequencer sits behind the power switch on `vddd_sw`. The box is sized from that run, and a layout with the sequencer on rails of its own is not built (`signoff/pending`); the readout's `vddd` and `vddd_sw` lines end at the box's edge and must meet separate rails.

![Routed logic](doc/logic_layout.png)

The plot is drawn from the flow's final GDS in the clean-clone sign-off by `$PYTHON_EXE scripts/plot_layout.py build/signoff/pixel/spec/sequencer_flow/tt/flow/results/ihp-sg13g2/thz_control/base/6_final.gds doc/logic_layout.png --width 500`.

## Use

The tools are ngspice, Yosys, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the plots, KLayout's Python module for the layout scripts and plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the logic into kit-cell SPICE, draws the three blocks and places the readout under `build/layout/`, and writes the blocks' extracted netlists with identical fingers joined under `build/extracted/` |
| `make test` | the unit tests that CI calls |
| `make sizes` | prints each drawn block's width, height, area and MIM area from its GDS |
| `make chain-am` | the whole-pixel AM run at tt, printing the simulated time as it goes |
| `make am-reference` | the AM run's convergence check at every corner, written to `doc/am_reference.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/crossed_corners.md` |
| `make am-long` | 200 AM periods with noise on the real-number model, band-pass SNR written to `doc/am_long.md` |
| `make overload` | the overload recovery at the three corners, written to `doc/overload.md` and `doc/overload.png` |
| `make plots` | the gain and noise sweeps at the three corners, drawn into `doc/gain.png` and `doc/noise.png` |
| `bash .ci/run` | installs what it needs, builds, runs the tests and then `signoff run` on every configuration in `signoff/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: leaf cells, the amplifier core, the readout, the front end and the pixel |
| layout | the Magic scripts of the core, the bias block, the power switch and the placed readout, their shared drawing primitives, and the readout's floorplan |
| rtl | the wake logic, the sequencer and the wrapper that the place-and-route flow takes, in SystemVerilog |
| model | the pixel's real-number model in SystemVerilog |
| flow | the stock OpenROAD flow's configuration, power grid, pin places, constraints and timing script for the logic |
| benches | ngspice decks, one a bench, the bench sources, the logic testbenches, and the crossed corners' configuration |
| scripts | synthesis, netlist conversion, the joining of extracted fingers, the measurement code that the benches run, the readout's box reading, plots and reports |
| signoff | the five configurations, the locked limits and the list of open items |
| tests | pytest tests and the planted faults |
| doc | the datasheet, the design review table, the failure notes, the AM, long-AM, overload and crossed-corner records, and the plots |

`build/` holds generated files: `make` synthesises the logic into `build/thz_wake.sp` and `build/thz_sequencer.sp`, which the pixel includes, writes each block's GDS under `build/layout/` and the extracted netlists that the pixel's benches simulate under `build/extracted/`.
