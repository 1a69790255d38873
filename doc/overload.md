# Overload recovery

A 100 mV detector step (0 to 100 mV at the detector's sources, 100 ns edges) is chopped at 16 kHz for
1 ms and then held at 0, with en high, rst low and 1 pF on each output. The recovery is the time from
the last falling edge of the step until the OTA input common mode ((gatep + gaten)/2) is back within
50 mV of Vcm for the rest of the run, which must last at least 1 ms longer. The excursion is the worst
distance of that common mode from Vcm after the chopping starts. Each corner runs at a 1 us step cap
and again at 0.25 us, and a figure counts where the two agree within 2%.

This file is written by `scripts/overload_report.py` from the log of `make overload` (`signoff sim signoff/pixel.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/overload/run`),
on the amplifier core's extracted layout; do not edit it.

| Corner | Recovery | Quarter step | Difference | Excursion | Quarter step | Difference | Counts |
|---|---|---|---|---|---|---|---|
| tt | 614 us | 614 us | 0.5 us | 172.2 mV | 172.0 mV | 0.23 mV | yes |
| ss_cold | 518 us | 517 us | 0.3 us | 164.8 mV | 164.6 mV | 0.26 mV | yes |
| ff_hot | 646 us | 645 us | 0.7 us | 164.8 mV | 164.5 mV | 0.26 mV | yes |
