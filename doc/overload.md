# Overload recovery

A 100 mV detector step (0 to 100 mV at the detector's sources, 100 ns edges) is chopped at 16 kHz for
1 ms and then held at 0, with en high, rst low and 1 pF on each output. The recovery is the time from
the last falling edge of the step until the OTA input common mode ((gatep + gaten)/2) is back within
50 mV of Vcm for the rest of the run, which must last at least 1 ms longer. The excursion is the worst
distance of that common mode from Vcm after the chopping starts. Each corner runs at a 1 us step cap
and again at 0.25 us, and a figure counts where the two agree within 2%.

This file is written by `scripts/overload_report.py` from the log of `make overload` (`signoff sim signoff/pixel.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/overload/run`),
on the drawn blocks' extracted layouts; do not edit it.
It ran on commit 1276fb7.

| Corner | Recovery | Quarter step | Difference | Excursion | Quarter step | Difference | Counts |
|---|---|---|---|---|---|---|---|
| tt | 590 us | 590 us | 0.7 us | 161.4 mV | 161.3 mV | 0.14 mV | yes |
| ss_cold | 553 us | 552 us | 1.1 us | 155.5 mV | 155.4 mV | 0.09 mV | yes |
| ff_hot | 576 us | 575 us | 0.9 us | 155.3 mV | 155.1 mV | 0.22 mV | yes |
