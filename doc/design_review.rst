Design review findings
======================

The plan of the pixel was reviewed before any design work by reading and hand calculation. A second review of the plan added two cases (C1, C2). Every finding below was taken into the first-cut schematic, and each names the bench and the row of ``signoff/pixel.limits.toml`` that covers it. The figures themselves are in the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The power-down row counted ``vdda`` only, while the sequencer on ``vddd`` leaked about 12 nA a flop at ff_hot, its clock cost about 27 fJ a flop a cycle, and the bench current kept flowing.
     - The row counts ``vdda``, ``vddd`` and ``ibias``. The counting part of the sequencer sits behind a PMOS header on ``pd``; the always-on part holds two synchroniser flops, an inverter, an and2 clock gate and three isolation gates. ``ibias`` opens in power-down.
     - ``wakeup`` prints ``pd_vdda_na``, ``pd_vddd_na``, ``pd_ibias_na`` and their sum, row ``pd_current`` at ff_hot.
   * - R2
     - high
     - Gate tunnelling current of the wide input pair through back-to-back leaky pseudo-resistors lifts the OTA input by 0.15 to 0.4 V at ss_cold.
     - Gate-biased PMOS pseudo-resistors copied from a replica. The input DC stays within 50 mV of Vcm.
     - ``chain_ac`` prints ``ota_input_dc_v`` and ``ota_input_offset_mv`` at every corner; rows ``gain``, ``bandwidth`` and ``noise``.
   * - R3
     - high
     - A 1:7 mirror from the CMFB diode into large folding sinks puts a pole near 1.6 MHz against a common-mode crossover of several MHz (about 22 degrees of margin).
     - Each folding sink is a fixed part on the bias line and a steered part 1:1 with the CMFB diode.
     - ``loop_cm`` at every corner, row ``phase_margin_cm``.
   * - R4
     - medium
     - A long-channel sg13_lv_nmos with its gate at vss is not off at ff_hot, so mirror outputs leak tens to hundreds of nA.
     - A minimum-length series switch on ``en`` in every bias branch. OTA and CMFB branches are off through their PMOS sources, whose gates go to ``vdda``.
     - ``wakeup`` at ff_hot prints the ``vdda`` part of the power-down current, row ``pd_current``.
   * - R5
     - medium
     - In strong inversion the rectified voltage is (2k - n k^2) Ua^2/(4(Vg - Vth)), 15 to 40% under the formula.
     - Bias near 0.15 V of overdrive. The ratio is predicted from the device's DC derivatives at Vds = 0 and printed beside the simulated one. The model's gate resistance was found to cost more than k (see the failures note), so the coupling capacitor got a series rppd.
     - ``square_law`` prints ``predicted_ratio`` and ``simulated_ratio``, row ``square_law``.
   * - R6
     - medium
     - A planted fault of an oversized input pair moved the gain by only 0.15 to 0.3 dB.
     - Replaced by a tail mirror at unity, which comes with the model.
     - Not built yet: the model and its fault are listed in ``signoff/pending``.
   * - R7
     - low
     - DIBL makes the detector's Rds 1.5 to 2.5 times Vt/I, so the 606 GHz run settles with a time constant of several ns and reads low at 10 ns.
     - The replica current is sized from the detector's own operating point (325 nA for 200 kOhm at tt). The 606 GHz run lasts 25 ns and an exponential fit gives the settled value.
     - ``detector_rf`` prints ``rds_kohm`` and ``settled_fraction``, row ``responsivity``.
   * - R8
     - low
     - gm of the input pair is capped near Id/(n Vt), so the bandwidth is near 135 kHz, not 200 kHz.
     - Budget corrected.
     - ``chain_ac`` at every corner, row ``bandwidth``.
   * - R9
     - low
     - The synchroniser adds 2 to 3 cycles, and a bench that releases ``pd`` at one clock phase never shows the slowest case.
     - State table corrected. ``wakeup`` releases ``pd`` 2 ns after a rising clock edge. With the and2 clock gate this passes a runt edge, which the first synchroniser flop may catch, so the slowest case is a release just after that runt is missed. Both lie within 2 to 3 cycles.
     - ``wakeup`` at every corner, rows ``wakeup`` and ``wakeup_mc``.
   * - C1
     - high
     - With 0.5 uA in the whole CMFB the steered sinks could correct only about 7% of the 3.5 uA sink current, so a 10% mirror error would rail the common mode.
     - The steered part carries 1 uA of each 3.5 uA sink (about 28% either way), with 2 uA in the CMFB.
     - ``chain_ac`` prints ``output_cm_offset_mv`` against Vcm at every corner. Gain under mismatch is not run yet (listed in ``signoff/pending``).
   * - C2
     - medium
     - A pseudo-resistor replica at tens of pA slews its gate line by under 1 mV/us, so the DC feedback is not settled at ``ready`` and the 16 kHz gain reads low.
     - The replica runs at 4 nA with 256 times the pseudo-resistor's W/L. The gate line is clamped to vss in power-down.
     - ``chain_am`` switches the carrier on shortly after ``ready`` and compares the output step with the detector's step times the 16 kHz gain, rows ``function_tt`` and ``function``.
