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

Every figure below comes from the schematic (nothing is drawn yet) and from the sign-off run that `.ci/run` made on a clean clone of commit 86ccd0a (`signoff run signoff/pixel.toml`, 2026-12-20). Worst is the worst corner or mismatch sample; the corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). The verdict was `SIGNOFF OPEN`: the rows without a figure are not built yet and stand in `signoff/pending`.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| Responsivity, 606 GHz, 0.4 uW | at least 160 V/W | 844 V/W | tt | |
| Square law, strong inversion | at most 30% | 26.2% | tt | |
| NEP, 16 kHz (stretch) | at most 500 pW/rtHz | 120 pW/rtHz | tt | |
| Gain, 16 kHz | 29 to 31 dB | 29.35 dB | ff_hot | 29.35 to 29.53 dB |
| Bandwidth | at least 50 kHz | 179 kHz | ff_hot | 179 to 201 kHz |
| Input noise, 16 kHz | at most 150 nV/rtHz | 119 nV/rtHz | ff_hot | 94 to 119 nV/rtHz |
| Phase margin, differential | at least 60 deg | 98.7 deg | ff_hot | |
| Phase margin, reset closed | at least 60 deg | 92.1 deg | ss_cold | |
| Phase margin, common mode | at least 45 deg | 70.8 deg | ff_hot | |
| Power | at most 18 uW | 13.2 uW | tt | |
| Power-down current | at most 100 nA | 46.8 nA | ff_hot | vdda 9.1, vddd 36.7, ibias 1.0 nA |
| Wake-up | at most 20 us | 12.0 us | ff_hot | 11.9 to 12.0 us |
| Wake-up, 10 mismatch samples | at most 20 us | 12.2 us | tt | 11.6 to 12.2 us |
| AM output against detector times gain | at most 1 dB | 0.97 dB | ff_hot | 0.88 (tt) to 0.97 dB |
| AM output step | at least 5 mV | 7.6 mV | ff_hot | 7.6 to 16.8 mV |
| OTA input DC against Vcm (own row) | at most 50 mV | 4.3 mV | tt | |
| Output common mode against Vcm (own row) | at most 50 mV | 16.3 mV | ff_hot | 37.9 mV over 10 mismatch samples |

The AM comparison and the gain meet their limits with little to spare (0.03 dB and 0.35 dB at ff_hot); both stand in `signoff/pending` as open notes. The OTA's open-loop gain is near 56 dB, under the 66 dB of the plan.

![Wake-up at tt](doc/wakeup.png)

![AM period at tt](doc/chain_am.png)

The plots come from the same run, drawn by `python3 scripts/plot_runs.py build/signoff/pixel/spec`.

## Use

The tools are ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest (matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

Run the whole-pixel bench (one 16 kHz AM period after wake-up) at tt:

```
make chain-am
```

Run the tests that CI calls (the logic is synthesised first):

```
make test
```

`bash .ci/run` installs what it needs, builds, runs the tests and then `signoff run signoff/pixel.toml` whole, which took 43 minutes on 8 cores. The whole-pixel AM run takes about 25 minutes a corner.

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
