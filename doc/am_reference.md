# AM run integration reference

The whole-pixel AM run (`chain_am`) integrates with the trapezoidal method, its step held
near 0.4 ns by the step guide while the carrier is on and capped at 5 ns elsewhere. Gear with
the 5 ns cap read the detector's rectified voltage at 100 MHz about twice too large, so the
settings are checked here against a converged reference. This file is written by
`make am-reference` (scripts/am_reference.py) and is not edited by hand.

Each corner runs `benches/am_reference.sp`: the detector alone with its gates on the bias
block's `vgb` through the AM run's 100 ohm source, the carrier at the AM run's EMF, and `det`
loaded by the 36-unit Cin (2.39 pF cap_cmim) to vss and the 5 fF wire, as in the AM run's detector alone. The rectified
voltage is the time-weighted mean of `det` over the last 0.5 us of a 3 us run, against the
operating point with the carrier off.

- Reference: gear, steps of at most 0.05 ns.
- Quarter step: gear, steps of at most 0.0125 ns, against the reference.
- Run settings: trapezoidal, trtol = 7, chgtol = 1e-16, 5 ns cap, step guide, against the reference.

| Corner | vgb (V) | Reference (uV) | Quarter step (%) | Run settings (uV) | Run settings (%) | Largest step (ns) | Points |
|---|---|---|---|---|---|---|---|
| tt | 0.3780 | -392.02 | +0.19 | -395.89 | +0.99 | 0.433 | 7173 |
| ss_cold | 0.4607 | -563.30 | +0.14 | -568.66 | +0.95 | 0.433 | 7169 |
| ff_hot | 0.2854 | -259.65 | +0.27 | -262.36 | +1.04 | 0.433 | 7174 |

The worst difference is 1.04%, within the 2% that the AM run is held to.
`chain_am` repeats the reference at its own corner and prints `reference_error_pct`, the
difference of its in-run detector steps from it.
