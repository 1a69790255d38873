# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in. Figures come from `signoff sim signoff/pixel.toml BENCH --corner CORNER` runs on the schematic unless the entry says otherwise.

## Detector

- **Square law 49.5% off with the planned detector.** The plan's 13 fF gate-to-drain capacitor made the drain follow the gate pin in phase. The kit's PSP model puts about 100 ohm (rint/(W L)) in series with the inner gate, so at 606 GHz the inner gate lags the pin by about 20 degrees and the rectified current falls to 0.66 of its low-frequency value. Changing W, ng or the bias point did not help. Fix: a 25 fF coupling capacitor with a 63 ohm rppd in series, so the drain follows by 0.81 at -20 degrees. The square law then reads 26.2% at tt.
- **Slower settling after that fix.** A 38 fF coupling capacitor gave a time constant of 15.6 ns at det. Fix: 25 fF and a longer series resistor (11 ns, 0.90 settled at 25 ns); the post script fits the exponential for the rest.
- **Replica current.** The plan's 230 nA gives Rds = 277 kOhm. A 10-point sweep found 325 nA for 200 kOhm at tt, and the bias block's replica mirror was scaled to match (204.7 kOhm with the bias block in `chain_ac`).
- **Lost vectors in control scripts.** Vectors did not carry across ngspice plots, so DC sweeps were silently not written. Fix: keep each plot's name and refer to vectors through it.

## Bias and amplifier

- **Bias branches mirrored 30% high.** NMOS DIBL in weak inversion with the branch sinks at 0.8 V against 0.25 V on the diode. Fix: cascoded branch sinks biased from a second diode stacked on the ibias diode.
- **ibias enable switch nearly off at ss_cold.** Its source sat at 0.6 V, the pin rose to 1.06 V and the whole bias starved (vdda 4 uA). Fix: NMOS switches at low-source positions, PMOS switches under the PMOS mirrors.
- **Folding nodes drifted over corners.** vbnc from two stacked diodes swung 0.24 to 0.52 V and put the folding nodes at 0.075 V at ff_hot. A self-cascode replica rose with temperature instead. Fix: a cascode replica on a resistor tap of the Vcm branch, which holds the folding nodes near 0.2 V.
- **Vcm from a MOS diode moved 0.1 V each way over corners.** Fix: rppd on a copy of ibias (about 10%).
- **ss_cold operating point failed with an 8-device pseudo-resistor chain.** ngspice's transient fallback then settled in a state that was no DC solution. Fix: a 2-device chain.
- **Reset switch Ron 7.8 kOhm at ss_cold with W = 2 um.** Fix: W = 4 um (3.0 kOhm).
- **OTA open-loop gain near 56 dB, not 66 dB.** The kit's NMOS reaches gm/gds near 30 at these currents for any L from 0.5 to 8 um, which caps the NMOS cascode side. The closed-loop gain is therefore 0.6 to 0.75 dB under 30.1 dB. Not fixed yet: the gain row is met with 0.35 to 0.5 dB of margin.

## Logic and power switch

- **Latch clock gate leaked in power-down.** sg13g2_lgcp_1 drew 15.6 nA from vddd at tt because its clock inverters toggle while the gate is closed. Fix: an and2 with the clock on its bottom NMOS (1.2 nA).
- **vddd_sw dipped 12% at clock edges with 0.5 pF.** Fix: 1 pF (55 mV dip at tt).
- **Transient runs stopped with "Timestep too small" at clock edges.** It happened only with the sequencer on the switched supply, at tt and ss_cold, at a different edge for each small change of options. Tolerance changes moved the failure but did not remove it. Fix: the whole-pixel benches tighten the charge tolerance (chgtol = 1e-16) and cap the time step at 5 ns, which ran at all three corners.

## Whole-pixel benches

- **chain_am ran past its 30-minute limit.** A 0.5 ns cap on the time step over the whole 88 us run, with about 480 PSP devices, was too slow. Fix: the cap is 5 ns (as for the logic) and the truncation-error control resolves the carrier while it is on (about 68,000 time points in all at tt, 25 minutes). A detector-only check shows that these steps read the rectified voltage about 14% high against 0.1 ns steps; the detector-alone reference in the same run sees the same steps.
- **The detector-alone reference read +30 uV where the pixel's detector gave about -370 uV.** The open det carries the carrier's second harmonic, and the table was written on a 5 ns grid, which aliased it. Fix: a 1 MOhm, 0.1 pF probe filter on the reference's det, which draws no DC current.
