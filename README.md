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

RESULTS

## Drawn core

![Drawn amplifier core](doc/thz_amplifier_layout.png)

The core is mirror-symmetric about its vertical axis, with the gatep half of the circuit on the left. The input pair (20 fingers a side) sits in two rows of two-finger units that swap their order, with a dummy at each end, so the two halves share one centroid exactly; the folding sinks are interdigitated the same way. The capacitor array holds 36 input units and one feedback unit a side in a point-symmetric pattern with a ring of dummies. Every gate track has a supply track beside it, and the reset lines run outermost. The plot is drawn from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/thz_amplifier.gds doc/thz_amplifier_layout.png --width 700`.

## Use

The tools are ngspice, Yosys, Icarus Verilog, Magic, Python 3 with NumPy and pytest (matplotlib for the plots, KLayout's Python module for the layout plot), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the logic into kit-cell SPICE and draws the core into `build/layout/thz_amplifier.gds` |
| `make test` | the unit tests that CI calls |
| `make chain-am` | the whole-pixel AM run at tt |
| `make am-reference` | the AM run's convergence check at every corner, written to `doc/am_reference.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/crossed_corners.md` |
| `bash .ci/run` | installs what it needs, builds, runs the tests and then `signoff run` on `signoff/amplifier.toml` and `signoff/pixel.toml` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: leaf cells, the amplifier core, the front end and the pixel |
| layout | the Magic script of the amplifier core |
| rtl | the wake logic and the sequencer in SystemVerilog |
| benches | ngspice decks, one a bench, the bench sources, and the crossed corners' configuration |
| scripts | synthesis, netlist conversion, the measurement code that the benches run, plots and reports |
| signoff | the two configurations, the locked limits and the list of open items |
| tests | pytest tests and the planted faults |
| doc | the design review table, the failure notes, the AM and crossed-corner records and the plots |

`build/` holds generated files: `make` synthesises the logic into `build/thz_wake.sp` and `build/thz_sequencer.sp`, which the pixel includes, and writes the core's GDS under `build/layout/`.
