# oss_thz_pixel_readout

`thz_pixel` is the per-pixel front end of a 606 GHz camera on IHP SG13G2. A differential NMOS pair with zero drain bias rectifies the antenna's RF by resistive self-mixing, and a 30 dB capacitive-feedback amplifier around a PMOS-input folded-cascode OTA brings the rectified voltage out as a differential voltage. A bias block mirrors one bench current into every branch and sets the detector's gate bias with a replica. A sequencer in kit standard cells brings the pixel out of power-down. The macro uses sg13_lv devices at 1.08 to 1.32 V, from 0 to 70 C.

```
 antenna              detector                          amplifier
          rf_p ──┬── M1 ── d1 ── Rd1 ──┐              ┌── Cin ──┬─[ OTA ]─┬── outp
                 C1 + Rc1 (g1 to d1)    ├── det ───────┤   Cf, pseudo-R, reset   1 pF
          rf_n ──┴── M2 ── d2 ── Rd2 ──┘              │   CMFB (DDA)            1 pF
          sources ── vss ─────────────────────────────└── Cin ──┴─────────┴── outn
 center tap ── vgb ◄── replica ◄── bias ◄── ibias
 pd, clk ──► wake (vddd) ──► header ──► sequencer (vddd_sw) ──► wake ──► en, rst, ready
```

This is a first cut: every block is transistors and the whole pixel works at the typical corner. Nothing is drawn yet. The detector's 606 GHz figures use device models beyond their validated range.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vddd | supply | 1.08 to 1.32 V, at the same voltage |
| vss | ground | common ground, the detector's source |
| rf_p, rf_n | input | detector gates, the antenna's terminals |
| vgb | output | gate bias for the antenna's center tap |
| ibias | input | 250 nA into the pin, open in power-down |
| pd | input | power-down, active high, asynchronous |
| clk | input | 1 MHz clock |
| ready | output | output valid, low in power-down |
| outp, outn | output | differential output, common mode near 0.44 V, 1 pF load each |

## Results

RESULTS_TABLE

## Use

The tools are ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

Run the whole-pixel bench (one 16 kHz AM period after wake-up) at tt:

```
make chain-am
```

Run the tests that CI calls (the logic is synthesised first):

```
make test
```

`bash .ci/run` installs what it needs, builds, runs the tests and then `signoff run signoff/pixel.toml` whole, which takes about RUN_MINUTES minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file: leaf cells, the amplifier, the front end and the pixel |
| rtl | the wake logic and the sequencer in SystemVerilog |
| benches | ngspice decks, one a bench, and the bench sources |
| scripts | synthesis, netlist conversion and the measurement code that the benches run |
| signoff | the configuration, the locked limits and the list of open items |
| tests | pytest tests and the planted faults |
| doc | the design review table and the failure notes |

`build/` holds generated files: `make` synthesises the logic into `build/thz_wake.sp` and `build/thz_sequencer.sp`, which the pixel includes.
