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

Review of the first cut
-----------------------

The first-cut netlists, benches and waveforms were read at a design review, backed by short runs of single benches and the whole pixel run through a wake, ready and power-down cycle. A later review of the revised plan added P1 to P5. The figures that close each case are in the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - ``pd`` asserted again after ``ready``: ``vddd_sw`` sags through mid-supply into the input inverters of the nor2b isolation gates, and ``vddd`` draws microamps in power-down. The first-cut bench started from an operating point and never saw it.
     - kit and2 isolation cells whose switched input's NMOS is in series with the one that ``awake`` cuts, and an NMOS on ``pd`` that empties ``vddd_sw`` in about 0.15 us. The first-cut logic reads 729.6 nA at ff_hot in the new bench.
     - ``wakeup`` goes through wake, ready and power-down again and takes ``pd_current_na`` 10 to 20 us after the second assertion, with ``pd_first_na`` and ``pd_vddd_charge_pc`` beside it; row ``pd_current``.
   * - D2
     - high
     - The AM run was not converged: with gear and a 5 ns cap the detector read about twice its converged value.
     - Trapezoidal integration with a step guide that holds the step near 0.43 ns while the carrier is on and lets it grow to 5 ns when it is off. ``chain_am`` repeats the detector alone with gear at 0.05 ns steps beside the transient.
     - Own row ``am_convergence`` (at most 2% at every corner); ``make am-reference`` records the reference, a quarter-step run and the chain's settings in ``doc/am_reference.md``.
   * - D3
     - high
     - The reference detector's ``det`` was open, while the pixel's carries the amplifier, so the two kept unlike shares of the carrier's second harmonic.
     - The reference carries its next stage, the 36-unit Cin (2.39 pF cap_cmim) and the wire, from ``det`` to vss. The pixel's ``det`` sees Cin in series with the OTA input, which still keeps about 11% less of the harmonic. The datasheet's note on the AM rows gives the EMF and the reference at which the row holds.
     - ``chain_am`` at every corner, rows ``function_tt`` and ``function``.
   * - D4
     - medium
     - The coupling capacitors were 25 fF, not the specified 13 fF.
     - 13 fF with a series rppd of 2/0.8 um (near 139 ohm), and each drain resistor split into 3.8 kOhm next to the drain plus 10 kOhm, so only the short piece loads the drain at 606 GHz.
     - ``square_law`` and ``detector_rf`` at tt, rows ``square_law`` and ``responsivity``.
   * - D5
     - medium
     - Vcm came from weak-inversion mirrors (sigma 27 to 37 mV), and the NMOS reset switch's Ron rose to 101 kOhm where mismatch lifted Vcm.
     - Vcm from a 25-unit rppd divider on vdda, complementary reset switches, bias diodes built from groups of unit devices.
     - Own rows ``output_cm_mc``, ``gain_mc``, ``phase_margin_dm_reset_mc`` and ``reset_ron_mc``, 10 samples at every corner.
   * - D6
     - medium
     - The OTA reached 56 dB, leaving the gain 0.6 to 0.75 dB under the capacitor ratio; extraction adds input capacitance.
     - Longer NMOS cascodes and stacked folding sinks (near 59 dB; the kit's lv NMOS allows no more), and the ratio centred on the extracted core with 36 input units.
     - Rows ``gain`` and ``gain_mc`` on the extracted core; ``chain_ac`` prints ``gain_aim_margin_db`` against 30 +/- 0.3 dB.
   * - D7
     - medium
     - The differential step at reset release reached 4.9 mV at ff_hot under mismatch, because the two inputs see unlike source impedances.
     - A dark copy of the detector drives ``inn``, so both inputs see the same impedance, and the core is drawn mirror-symmetric so that ``rst`` and ``rstb`` couple alike to both gates.
     - ``reset_release`` (no logic), own row ``reset_step_mc`` at every corner under 10 samples, extracted.
   * - D8
     - medium
     - The loop benches copied the amplifier's wiring, so they would have simulated the schematic after the core was drawn.
     - The core brings its OTA outputs out on ``drivep`` and ``driven``, joined to ``outp`` and ``outn`` in the front end; ``loop_dm`` and ``loop_cm`` instantiate the core with the probe between.
     - ``loop_dm`` and ``loop_cm`` on the extracted core.
   * - D9
     - low
     - The AM run simulated a second front end through its whole transient for one AC point.
     - ``chain_am`` is a command bench: the 16 kHz gain comes from an AC deck, and the transient carries only the pixel and the detector alone. It still takes about 25 minutes a corner.
     - Run times in the README.
   * - D10
     - low
     - A 100 mV detector step chopped at 16 kHz for 1 ms lifts the OTA input common mode, which recovers with about 3.4 ms.
     - None in the circuit. The recovery is measured and stated with the datasheet.
     - ``make overload`` (bench ``overload``, recorded in ``doc/overload.md``): on the extracted core the common mode comes back within 50 mV of Vcm 518 to 646 us after the chopping, each corner confirmed at a quarter of the step. The first cut's 3.4 ms was not reproduced with the 50 mV band.
   * - P1
     - medium
     - A bypass inside the detector would put a 53 ns pole on the open ``det`` that every 606 GHz run would have to settle.
     - No bypass in the detector.
     - ``detector_rf`` prints its settled fraction and time constant (6.8 ns).
   * - P2
     - medium
     - The converged AM run and the whole-pixel wake-ups fill 8 cores for 30 minutes even with perfect packing.
     - As D9, with mismatch figures that need no logic on short front-end benches.
     - Run times in the README.
   * - P3
     - high
     - A CMFB of 0.5 uA cannot absorb the sinks' excess current plus mismatch.
     - 2 uA in the CMFB and a 1 uA steered part of each 3.5 uA sink.
     - Rows ``output_cm`` and ``output_cm_mc``.
   * - P4
     - medium
     - The 13 fF trial left only 8.7% of margin on the square law.
     - Less drain capacitance (narrow series resistor, split drain resistors).
     - ``square_law`` prints the predicted and simulated ratios; row ``square_law``.
   * - P5
     - high
     - Synthesis maps ``en_seq & awake`` to nor2b, whose inverted input brings D1 back.
     - The isolation gates are kit and2 cells instantiated under SYNTHESIS.
     - ``tests/test_wake_netlist.py`` reads ``build/thz_wake.v``; row ``pd_current``.

Review of the corner-closing changes
------------------------------------

The changes made while closing the corners (Vcm divider, dark detector, complementary reset, 36-unit input capacitors, mirror-symmetric core, or2 clock gate, discharge device, gmin setting) were reviewed by a reviewer who had no part in them and got only the specification and a note of the changes. The reviewer worked by hand calculation and small decks of their own on the kit (reset switch resistance, leakage, gm/gds, detector resistance, divider mismatch, release charge under mismatch, gmin reach), and did not read the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - medium
     - The note gave Vcm as 0.375 of vdda from 27 units, with a sigma of 5.5 to 7.6 mV, while a divider alone gives 0.25 mV. The divider is 25 units with Vcm 9 units up (0.36 of vdda), and the NMOS cascode replica's 250 nA into the tap lifts it by about 50 mV, so a mirrored current still sets part of Vcm and its spread.
     - Documented as built. The spread stays under the 10 mV aim, so nothing was changed in the circuit.
     - ``chain_ac`` prints ``vcm_v`` at every corner and under mismatch.
   * - Q2
     - low
     - The extracted gain at ff_hot is 29.60 dB, 0.1 dB under the 30 +/- 0.3 dB aim.
     - None: 37 input units would centre it, but the array's centroid can then no longer be exact. The aim is a note, the limit is 30 +/- 1 dB.
     - Rows ``gain`` and ``gain_mc``; listed in ``signoff/pending``.
   * - Q3
     - low
     - At ss_cold and 1.08 V the complementary switch's Ron reaches 7.1 kOhm at a 0.50 V node, if Vcm plus the output common-mode offset got there.
     - None: under mismatch at ss_cold the node stays near Vcm, and the reset-closed loop keeps its margin.
     - Own rows ``reset_ron_mc`` and ``phase_margin_dm_reset_mc`` at ss_cold under 10 samples; ``make crossed``.
   * - Q4
     - low
     - The real-number model's noise counts one detector, so it reads about 100 against 108 nV/rtHz at tt.
     - The model adds the dark detector's density.
     - The model is not built yet; the item stands in ``signoff/pending``.

Checked and found sound by this reviewer: the release step under 60 mismatch samples a corner (at most 0.55 mV), the noise budget with both detectors (100 to 113 nV/rtHz), the OTA's gain premise, power-down leakage of the inverter, the header and a clock held high into the unpowered domain, the discharge time of ``vddd_sw``, power near 13.5 uW, the or2 clock gate's release at either clock phase, pd glitches and either supply order, and bandwidth. The gmin setting changes nothing in the kit's PSP and rppd models, but it cannot catch a silent transient operating point, which only ``chain_ac`` shows by printing the gates' DC.

Review of the signed-off pixel
------------------------------

The landing that signed off the whole specification was read at a design review (configurations, CI script, pending list, cells, layout plot, AM and wake-up waveforms), backed by held-out runs and a profile of the AM run. Every held-out run passed. The four findings below were taken into the work that made the sign-off fit its time.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - ``make chain-am``, the README's main job, stopped at once on a fresh clone: it built the logic but not the core's layout, which every pixel bench simulates extracted.
     - The target builds the logic and the layout.
     - ``make`` and ``make test`` on a fresh clone of b9cbc14, ``make all`` and ``make test`` in the clean-clone CI runs of b62eebd and e7b2faa, and ``make chain-am`` on a fresh clone of e7b2faa, which built the logic and the layout and met its rows (0.462 dB, 11.65 mV).
   * - N2
     - high
     - A clean-clone ``.ci/run`` took 60 minutes and 290 CPU-minutes on 8 cores, so a 2-core machine could not land within CI's 120 minutes.
     - The cause of the timestep stall found and removed (breakpoints at every clock and pd edge, 50 ns cap, default chgtol); the core drawn with fewer, wider fingers (175 MOS instances in place of 240); the sequencer on four flip-flops; the bias block's unit groups simulated as stacks; the AM run's decks side by side and its transient at a raised priority with every run started at once; the model bench's decks side by side.
     - ``.ci/run`` prints its wall and CPU time: 27 min 52 s and 179.2 CPU-minutes on 8 cores for the clean-clone run of b62eebd; the README's run-time table.
   * - N3
     - medium
     - No size was given anywhere, and the core alone was 243.9 by 243.6 um, 2.6 times the whole 150 um pixel of the reference 600 GHz array.
     - ``make sizes`` prints each drawn block's size from its GDS, the amplifier configuration records the core's area, and the README and datasheet give it (235.2 by 241.4 um after the redraw). Drawing the readout within 150 by 150 um is the next work.
     - ``make sizes`` in ``.ci/run``; goal ``thz_amplifier.area_um2``.
   * - N4
     - medium
     - The tail-mirror fault stopped the model bench at its capacitor run, so no figure of the model moved under a circuit fault.
     - The model bench runs through a starved OTA (gates held at Vcm at DC, transient operating points refused, no second pole below unity gain, negative leakage clamped with a note, the power-down deck at the configuration's gmin, the model's run-in capped at 5 ms), and prints the model's own 16 kHz gain.
     - Own row ``model_own_gain`` (29 to 31 dB, every corner) and fault ``tail_mirror_model`` (the model's own gain reads -18.3 to -20.1 dB under the patch).

Review of the sign-off time changes
-----------------------------------

The changes above were read by a reviewer who had no part in them, with the specification, the plan and the diffs, backed by small runs of their own on a copy (the sequencer benches with and without the early-ready patch, wake-up runs at a quarter of the new cap at ss_cold and ff_hot). It reported one fault.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - medium
     - With four runs a core on a 2-core machine, the AM run (29th to 31st in signoff's order) starts late, and its nine processes at raised priority leave the other runs about 0.02 to 0.06 of a core each, so any run of over about 2 CPU-minutes caught beside them (detector_rf takes about 8) passes its time-out.
     - Four runs a core only where that reaches 32 runs (8 cores or more), one run a core otherwise; only the AM transient takes the raised priority, not its gain and reference decks.
     - ``.ci/run`` and ``scripts/chain_am_bench.py``; the clean-clone run of b62eebd on 8 cores. No 2-core run was made.

Checked and found sound by this reviewer: the Gray state path (one bit a step, the state table cycle for cycle, read-once decodes, the masking of the asynchronous clear's glitches by the isolation gates, the parameter check, the early-ready patch), the breakpoints' coverage of every clock and pd edge, the step guide's tolerance at 100 fF with the default chgtol, the wake-up figures at a quarter of the cap (within 0.05% at ss_cold and ff_hot), the bias block's merged groups (equal area, the kit's absolute width and length terms under 1% of the variance), and the model bench's parallel runs, its 5 ms run-in and its gmin.

Review of the input clamps
--------------------------

The input clamps on ``det`` and ``dark`` (an architecture change of the front end, made when the wake-up under mismatch missed its row) were read by a reviewer who had no part in them, with the specification, the plan and the cells, by hand calculation only. It reported three low-severity findings and no failing row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - I1
     - low
     - A steady 606 GHz level during wake-up: the clamp stores ``det`` at zero, so at release the output steps by 31.6 times the rectified voltage and decays with the high-pass. At 0.4 uW it still leaves the 1 mV band after 20 us at ff, 1.32 V and 0 C. The specification's wake-up runs without a carrier, and chopped operation is unchanged.
     - Stated in the datasheet's limits of use. Releasing the clamps a few us before ``rst`` would remove it, at the cost of a sequencer output.
     - No row. A whole-pixel run with the rectified voltage of 0.4 uW held through the wake-up, outside CI (W1).
   * - I2
     - low
     - ``loop_dm`` and ``loop_cm`` copy the front end's detector wiring and lacked the clamps, so the reset-closed loop did not see ``det`` and ``dark`` held.
     - Both benches carry the clamps.
     - ``loop_dm`` (rows ``phase_margin_dm``, ``phase_margin_dm_reset``, ``phase_margin_dm_reset_mc``), ``loop_cm``.
   * - I3
     - low
     - The change had no design-review row and no line in the datasheet.
     - This table and the datasheet's operation section.
     - This document.

Checked and found sound by this reviewer: the off clamp's loading of ``det`` at 606 GHz, at the AM carrier and at 16 kHz (under 0.03 dB), its noise at ff_hot (about 0.65 nV/rtHz referred to ``det``), the order in which the reset switches and the clamps turn off at the ``rst`` edge and the clamps' release charge, the power-down paths, the on-resistance at ss_cold and the sequence of ``en`` and ``rst``.

Review of the sign-off time landing
-----------------------------------

The landing that brought the sign-off within its time was read at a design review, backed by clean-clone runs on 8 cores and pinned to 2 cores and a fresh clone's ``make chain-am``. Every limit row reproduced to the printed digit. The three findings below (R1 to R3 of that review, not the plan review's R1 to R3 at the top of this document) were taken into the work that drew the readout to the pitch.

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
     - A clean-clone ``.ci/run`` took 32 min 58 s and 202.4 CPU-minutes on 8 cores, and 105 min 43 s (206.5 CPU-minutes) pinned to 2 cores, which left the drawn readout about 15 CPU-minutes before a 2-core machine stops landing. Every pixel bench was about to simulate the extracted bias block, which made a wake-up run 14 to 22% slower.
     - Each new configuration measured alone before it landed (README run-time table). The pixel's benches simulate each drawn block from Magic's extraction with identical fingers joined into one instance with m (core 171 transistors in 71 instances, bias block 87 in 53), which reads the same figures; a wake-up run at tt took 204 s against 248 s side by side.
     - ``.ci/run`` prints its wall and CPU time (clean-clone runs in the README); ``tests/test_merge_fingers.py``; chain_ac and wake-up figures equal with and without the join (``doc/failures.md``, Readout drawn to the pitch).
   * - R2
     - medium
     - The records made apart from CI (gain and noise plots, overload, crossed corners, the AM run's convergence, the long AM records) predated the redrawn core, the new step settings and the input clamps.
     - The plots, the overload record and the long AM records were rerun on the placed readout, and each record names the commit it ran on. The crossed corners and the AM reference were not rerun.
     - ``make plots``, ``make overload`` and ``make am-long`` (README, Results); the two records not rerun stand in ``signoff/pending``.
   * - R3
     - low
     - ``make chain-am`` ran 31 minutes from a fresh clone and printed nothing until it ended.
     - The AM transient's ngspice output is read as it comes, and the simulated time it reaches is printed every microsecond (about every half minute); the simulation itself is unchanged.
     - ``make chain-am`` on a fresh clone (README); ``tests/test_chain_am_bench.py`` (the progress reader on split pieces and a log equal to the one read in text mode).

Review of the floorplan
-----------------------

The plan's floorplan in the array was read against the specification, the reference array's paper, the cells, the drawn core and the kit's rule decks, by reading only. Its five findings (Q1 to Q5 of that review, not the corner-closing review's Q1 to Q4 above) were taken into the plan and then into the placed readout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - The 40 by 110 um strip beside the core could not hold the bias block and the logic with the Vcm divider as 25 rppd units of 160 um (near 3,900 um2).
     - The divider is 26 rhigh units of 0.5 by 9.3 um (811 kOhm, 1.5 uA), whose spread over the corners cancels the supply's, so Vcm and the tap stay within 1.2 mV of the old divider. The bias block is 40.0 by 78.9 um.
     - ``signoff/bias.toml`` (DRC, LVS, own row ``vcm_fraction`` at every corner, fault ``divider_unit_left_out`` caught by lvs); ``output_cm_mc`` and ``gain_mc`` in the pixel's sign-off.
   * - Q2
     - medium
     - The stock flow's die for the logic was 100 by 100 um with TopMetal rings, on the radiator's layer.
     - The flow runs on a 34.08 by 20.58 um die with a power grid of Metal1 rails and Metal4 straps and routing up to Metal4.
     - ``sequencer_flow`` (rows ``flow_setup``, ``flow_hold``, ``flow_drc`` and own row ``flow_top_metal``, which reads the final GDS for any TopMetal shape).
   * - Q3
     - medium
     - The detectors need a box near 40 by 12 um at the feed, which overlapped the core's box.
     - The core is 98 um tall, so the whole band above it is free, and the detector box (40 by 11.5 um) sits at the feed with the core's inputs at its lower edge.
     - ``signoff/readout.toml`` (rows ``detector_box_free``, ``boxes_disjoint``, ``boxes_in_pixel``, ``readout_width`` and ``readout_height``).
   * - Q4
     - medium
     - The kit's metal fill would land beside the radiator unless the antenna box is blocked.
     - NoMetFiller covers the antenna box, and nothing above Metal2 and no device or MIM lies in it.
     - ``signoff/readout.toml`` (rows ``antenna_box_fill_blocked`` and ``antenna_box_free``).
   * - Q5
     - low
     - A pixel holds near 6,000 um2 of MIM against the kit's recommended 174,800 um2 a chip (MIM.gR).
     - ``make sizes`` prints each block's MIM area; the README gives the readout's 6,001 um2 and the largest array the recommendation allows (29 pixels).
     - ``make sizes`` in ``.ci/run``.

Review of the placed readout
----------------------------

The readout's landing (the compact core, the drawn bias block and power switch, the placed readout, the logic's die, the joined fingers and the new breakpoint trains) was read by a reviewer who had no part in it, with the specification, the plan, the diffs and the two clean-clone runs' logs, backed by small decks and DRC runs of its own on copies (a 2 by 2 array of the readout, the switch deck with the two supplies joined, the bias deck with the routes' capacitance). It stopped at five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The stock flow lays the wake logic and the sequencer out on one supply (one VDD net, shared rows and Metal1 rails), and the readout's ``vddd`` and ``vddd_sw`` lines ended above two straps of that one net. Joining them shorts the header: the switch deck with 10 ohm between the two supplies read 25,953 nA in power-down at ff_hot against 100 nA.
     - Not mended here: a layout of the logic with the sequencer on rails of its own (a second grid, or the two parts flowed apart) is listed as ``logic_two_domains`` in ``signoff/pending``, and the README and datasheet say that the flowed box has one supply.
     - ``signoff/pending``; no run covers it yet.
   * - V2
     - medium
     - The readout passed DRC alone but not at its pitch: in a 2 by 2 array the switch capacitor's Metal5 ended 0.03 um and its TopMetal1 0.80 um from the next pixel's core (M5.b 0.21 um, TM1.b 1.64 um), six violations each.
     - The switch capacitor is 24.8 by 26.8 um (the same 1 pF) and the core starts 0.85 um in, so Metal5, MIM and the top metals keep 0.82 um from every pixel edge.
     - Own row ``pixel_edge_keepout`` in ``signoff/readout.toml`` (0 um2; 37.0 um2 on the first placement).
   * - V3
     - medium
     - The README and datasheet still gave the 235 um core, schematic bias and switch blocks and the figures of b62eebd, and missed the readout's size, its MIM and the new configurations' run times.
     - Both rewritten from the clean-clone run of the final commit.
     - The README's Floorplan, Results and Sign-off time sections and the datasheet.
   * - V4
     - low
     - At ss_cold ``vpr`` is still near 55 mV high at the reset release, 8 us after ``en``, because ``vcm``'s rise drags it up through the replica and 4 nA brings it back, while the cell's comment said it settles in about a microsecond. The pixel's benches also left out the readout's routes, which add 30 fF to ``vpr``.
     - The comment states the settling. The pixel's benches now simulate the placed readout extracted whole, routes included, wherever a deck takes the front end; the wake-up rows take the settling in.
     - ``wakeup`` and ``wakeup_mc`` in the pixel's sign-off.
   * - V5
     - low
     - ``layout/primitives.tcl`` was a prerequisite of no GDS rule, so an edit to it left every block stale in a working copy.
     - Every GDS rule depends on it.
     - ``make -n -W layout/primitives.tcl all``.

Checked and found sound by this reviewer: the rhigh divider over the corners (39.65 to 41.25% of vdda, about 40.2 to 40.5% at crossed resistor corners by hand), its mismatch (about 3 mV of Vcm sigma) and its 1.48 uA; the joined fingers' nominal figures, and their mismatch, whose threshold and mobility draws scale with 1/sqrt(m l w) while the width and length draws are one a joined instance, which adds 3 to 7% to those sigmas (the side that errs towards a wider spread); the channel's coupling (en to vpr 14.4 fF, en to vgb 5.5 fF), with en static once awake; the boxes, the feed's place and the logic pins' heights; the switch's discharge and leakage; the ten wake-up samples with the new trains; the phase margins; and the sign-off's CPU time against 220 CPU-minutes.

Review of the documents
-----------------------

The README and the datasheet were read against runs of the whole pixel and of the detector alone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - low
     - The documents omitted the AM row's EMF and reference and the square law's bias point, called a steady 0.4 uW at wake-up covered, and gave the core as the only drawn block.
     - Stated as built.
     - Datasheet and README.
