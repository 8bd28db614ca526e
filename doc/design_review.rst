Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had not
written it and who were given only the requirements and the plan. They worked
concrete cases by hand arithmetic and by behavioural runs of the loop
equations; nothing was simulated at transistor level in the review. Every
finding below was checked against the plan and the PDK files, and the plan
carries its fix. The last column names the testbench or run that now covers
the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Comparator thresholds were missing from the SNDR budget, and the LSB
       at the comparator ignored its input capacitance (about 13 mV, not
       21 mV). At a 5 mV offset sigma (0.37 LSB) behavioural runs gave a
       median of 59.5 dB at -3 dBFS, while a model without offsets would
       still pass.
     - PMOS-input StrongARM behind a 20 fF-unit adder, input pair near the
       adder optimum, design target of 0.1 LSB (about 1.2 mV) at the
       comparator input, a -75 dBc budget line, and fixed-seed offsets in
       the model.
     - ``comp_offset`` with the project row ``comp_offset_target``;
       ``model_sndr``, whose comparators take fixed-seed offsets at 1.2 mV
       sigma through the adder gains simulated at the same corner.
   * - R2
     - serious
     - Searching the offset on the adder's u input reports 7 to 11 times the
       comparator's own offset, so a good comparator would read 21 to 33 mV
       and fail the 5 mV row for good.
     - The testbench steps the differential reset level of the adder top
       plates as a staircase with one strobe a step, and reports the offset
       at the comparator input with the u-referred value beside it.
     - ``comp_offset``; the offset extraction has a pytest case with a known
       shifted input of either sign.
   * - R3
     - serious
     - A minimum-length switch passing a mid-rail node has no overdrive at
       1.08 V and -40 C (0.48 V per device against a threshold near
       0.65 V with body effect).
     - Long-channel transmission gates or boosted clocks for every such
       switch, each checked against the time it has.
     - ``switch_ron`` with the project row ``switch_ron_margin`` at every
       corner; ``int1_settle`` and ``mod_dc`` at the slow corners.
   * - R4
     - serious
     - The butterfly's element signals are not equally cross-correlated,
       so the -1/(M-1) shortcut leaves a residual of 0.16 to 0.25 % that
       no block length removes.
     - Cross-correlation compensation with eight XOR-class sums and an
       8-point Walsh-Hadamard solve once per block, 12 fresh LFSR bits a
       clock.
     - Scrambler with 12 fresh bits a clock in ``logic_tb``. The
       calibration logic accumulates the same sums in the Walsh domain,
       where the cross-correlation is diagonal, and solves them exactly
       (``model_sndr`` prints the residual estimate error).
   * - R5
     - serious
     - AC and noise decks with clocks held have no DC path around Cint or
       the CMFB nodes, so the OTA sits at a rail and the phase margin
       reads high for a broken amplifier.
     - A 1 GH inductor across each Cint and from each CMFB node to its
       value from a settled transient, a Tian probe, and a deck that fails
       unless the output common mode is within 5 mV of VCM.
     - ``int1_ac``, ``int2_ac`` (operating-point check in each run).
   * - R6
     - serious
     - An input parked at full scale for a whole block selects all or no
       elements, every decorrelated signal is zero, and the normalising
       division is 0 by 0.
     - Skip the update when r(0) is below K/64, keep the last estimates and
       clamp them to 4 %. The threshold later rose to 1.25 K, because a DC
       block beyond about 0.79 FS overloads the quantizer and biases the
       estimates (failure notes).
     - ``logic_tb``, whose block parked at +FS is skipped and keeps its
       estimates; a unit test of the threshold at 0.7 and 0.85 FS;
       ``make model-long`` for the DC sweep.
   * - R7
     - moderate
     - ETF was written without its minus sign, so an estimator built on it
       returns -e and a correction fixed in one place only doubles the
       DAC error.
     - v = u + NTF q - ETF sum e_i n_i and DOUT = v + ETF sum e^_i n_i,
       stated once.
     - Signed known-answer case of ``logic_tb``, and the planted fault
       that reverses the sign in the solve.
   * - R8
     - moderate
     - The noise budget took OTA1 as its input pair alone, and a .noise run
       over the signal band alone misses the sampled wideband noise by a
       factor of about 14 in power.
     - OTA1 load of at least 2 pF, Cs2 and Cint2 raised to 0.5 and 0.25 pF,
       and a noise testbench that integrates over the closed-loop band,
       divides by OSR and adds kT/C and the in-band 1/f part.
     - ``noise`` at 125 C.
   * - R9
     - moderate
     - 150 clocks cannot hold a start-up allowance and 128 codes, and
       start-up codes in the window move the mean by up to 0.9 % FS.
     - 200 clocks, the window 8 clocks after the measured start-up, and a
       run that fails when fewer than 128 codes follow.
     - ``mod_dc`` (pytest cases of the window and of the sinc2 mean);
       CPU time of each run is recorded in the datasheet.
   * - R10
     - moderate
     - The bootstrapped gate reaches about 2.2 V at ff_cold with +FS,
       beyond the 1.6 V that the PDK allows between any two terminals.
     - Gate discharged through a cascode and boosting devices arranged so
       that no conducting device sees more than 1.6 V, with the reasons
       written beside the devices.
     - Netlist comments of ``int1``; a voltage check of every int1 device
       at ff_cold with +FS is pending.
   * - S1
     - moderate
     - int2's feedback factor rises from about 0.29 in phase 2 to about
       0.71 in phase 1, when Cs2 leaves the summing node, so an OTA2 with
       60 degrees in phase 2 can have about 45 degrees in phase 1 while
       the quantizer samples x2.
     - int2's loops are measured with the clocks held in each phase, with
       that phase's load.
     - ``int2_ac`` with the project rows ``pm_int2_dm_p1`` and
       ``pm_int2_cm_p1``.

The circuit as built
--------------------

The first circuit on transistors was reviewed against the plan by reading
the netlists and benches and by the runs that each row names. The plan's
revision for C1 to C5 was then reviewed by reading alone, which gave P1 to
P5. The fix column says what is in the circuit or bench now, and where a fix
is not in yet, what was tried and which pending row holds it open. Figures
are from the schematic, in ``signoff sim`` runs of 2026-12-20 unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - At ss_hot and ss_cold with -0.5 FS the loop locked at code -4. The
       eight thermometer lines fell within 0.2 ns, d_cosim lost output
       events, and the scrambler's outputs stuck at two ones while the
       thermometer read zero, so the DAC matched the input and x2 ran
       into its rail. During the supply ramp OTA1's pair was also cut off
       for about six clocks.
     - The scrambler registers the thermometer code on the falling edge of
       the logic clock, which a gate chain places after the slowest
       decision, so SEL changes once a clock. While RST_N is low each
       integrator's summing nodes are held at VCMI and its outputs are
       shorted together.
     - ``mod_dc``, which fails a phase 2 with a selected count unequal to
       the thermometer's; ``make reset-recovery``.
   * - C2
     - serious
     - -0.5, 0 and +0.5 FS are exact DAC levels, so a loop with both
       integrators dead still decodes them without error.
     - Project row ``mod_offgrid`` at -0.4375 FS, a quarter LSB off a level,
       at every corner with the same 0.5 % FS limit.
     - ``mod_dc`` (``mod_offgrid``).
   * - C3
     - serious
     - The scrambler path was an ideal 2 ns delay against the 5 ns the
       specification allows, and at ss_cold SEL settled only 2 ns before
       p2 rose.
     - The phases follow the strobe by a gate chain, so SEL arrives within
       5 ns of the latest decision and still settles before p2 at every
       corner. No select latch is used, because SEL changes once a clock.
     - ``mod_dc``, which fails a SEL edge while p2 is high and prints the
       lead of SEL over p2.
   * - C4
     - serious
     - The noise estimate read 1.5 to 2.5 times high, because the held
       phase deck referred summing-node current noise through the
       sampling capacitors as a continuous-time capacitor and OTA noise
       through (Cs + Cint + Cp)/Cs.
     - The estimate sorts ngspice's noise sources by kind and refers each by
       its own path: kT/C of the sampling, OTA1's thermal noise as its
       sampled variance on the summing nodes with gain 1 over OSR, and
       in-band flicker and current noise with each side's sampling caps
       replaced by 1/(Cs fs). 52.6 to 54.5 uVrms at 125 C over the corners.
     - ``noise`` (row ``noise``); ``test_noisesum`` with worked answers;
       ``make noise-check`` at tt, outside CI: seeded sources at OTA1's input
       and into a summing node through clocked transients gave 1.03 and
       1.15 times the power the referral predicts (tolerance 1 +- 0.27).
   * - C5
     - moderate
     - int1_settle took its final value after p2 had begun to fall, so its
       figure was the window length.
     - The phase now ends where p2 first leaves 1 % of the supply, and the
       window is printed beside the figure. Without the x1 load caps (see P3)
       int1 settles in 16.1 ns at ss_hot and 16.9 ns at ss_cold.
     - ``int1_settle`` (``settle_int1``); ``test_settle`` with a kick at the
       end of the phase.
   * - C6
     - moderate
     - int1's loops were opened in phase 2 only, while in phase 1 Cs2 and
       the adders load x1 and the feedback factor rises from about 0.61 to
       0.88.
     - int1's loops are also held in phase 1, with Cs2 and the adders on x1,
       and two project rows hold them to 60 degrees. 68.1 to 72.2 degrees
       differential and 93.5 to 102.0 common mode.
     - ``int1_ac`` (``pm_int1_dm_p1``, ``pm_int1_cm_p1``).
   * - C7
     - moderate
     - OTA1's mirrors copied a diode of another length and its cascode
       biases came from weak diodes, so at ss_cold the currents were 8 %
       low and the gain 50.4 dB.
     - Every PMOS source is a whole number of the reference diode's 9.3/0.8 um
       finger, the cascode biases come from replicas, the sinks are 2 um and
       the NMOS cascodes 1.2 um. Gain in place 49.1 to 53.7 dB, 52.9 dB at
       ss_cold; longer cascodes reach 55 dB only by moving the fold pole near
       crossover.
     - ``int1_ac`` (``ota1_gain``, a stretch row, still missed).
   * - C8
     - moderate
     - The bootstrapped line reaches about 1.89 V at ff_cold with +FS,
       beyond the 1.6 V that the PDK's sg13_lv model file gives for every
       terminal pair, and no check covered device voltages.
     - A voltage check of all 537 MOS of int1 and the quantizer in the
       running loop at ff_cold at -1, +1 and +1.5 FS, with a project row at
       1.6 V. MC's drain junction still sees 1.88 V: an isolated p-well on its
       source met the row (1.557 V worst) but stopped whole runs at ss_cold
       in the well's diode model, so it is not in the circuit.
     - ``soa`` (``device_voltage``, pending) and ``test_soa``; the
       exception and the blocks outside the check are pending rows
       ``int1_soa``, ``int2_soa`` and ``clockgen_soa``.
   * - C9
     - minor
     - The datasheet said that only VDDA counts in power, while the bench
       added the references, VCM and IBIAS, and the IBIAS term's sign was
       not stated.
     - Power is the mean power delivered into the IP at VDDA, VREFP, VREFN,
       VCM and IBIAS, each reading turned into power with the same sign. The
       IBIAS pin drives 10 uA out of the IP into the bench's sink, so its term
       is negative (a few microwatts). The datasheet now says so.
     - ``mod_dc`` (``power``); ``test_decode`` holds the sign of a source
       that absorbs.
   * - C10
     - minor
     - The noise test pinned the formulas it tested, no settling case had
       a kick at the end of the phase, and the loop-gain code's
       differential and common-mode combination had no case.
     - ``test_noisesum`` works its answers out apart from the code,
       ``test_settle`` has a kick at the end of the phase, and
       ``test_loopgain`` has a case for the differential and common-mode
       combination.
     - pytest in CI.
   * - C11
     - serious
     - At ff_cold, with CLK and RST_N starting after the supply ramp, d_cosim
       lost select events and the loop locked at code +4; mod_dc never
       compared SEL with the thermometer.
     - Registered select path (C1); mod_dc checks every phase 2.
     - ``mod_dc`` (``mod_late_start``).
   * - C12
     - moderate
     - In the late start no reset edge reached the simulated scrambler, whose
       LFSR stayed at zero, so SEL never changed for a code.
     - A zero LFSR steps on from its seed.
     - ``mod_late_start_scrambled``; ``logic_tb``.
   * - P1
     - serious
     - With SEL latched at the end of p1 the slack was 2 ns at tt, and a
       strobe delay of rppd and cap_cmim runs about 1.21 times longer at
       the slow corners, so SEL would arrive after the latch had closed.
     - The strobe stays on CLK's falling edge and a chain of gates delays the
       phases and the logic clock behind it, so the delay tracks the
       comparators over the corners. No select latch is used.
     - ``mod_dc`` (see C3).
   * - P2
     - serious
     - The bootstrapped line is vin + 0.735 VDDA (1.87 V at ff_cold, 1.69 V
       at 1.08 V), and lowering the boost leaves the switch with about
       0.7 V of VGS against a 0.65 to 0.7 V threshold.
     - The full boost stays, because a line held under 1.6 V leaves too
       little drive. VGB of the input switches, MI and MH1 is left out of the
       check only while VGS and VGD both exceed the threshold measured at the
       corner, because the inverted channel then shields the oxide.
     - ``soa`` and ``test_soa``, which shows that every other excess is
       flagged; pending row ``int1_soa`` states the exception.
   * - P3
     - serious
     - OTA1's thermal noise is sampled, so integrating the resistor-fed
       .noise to 625 kHz misses it and integrating over the closed-loop
       band overstates it. The plan's OTA1 budget line read about three
       times high.
     - Each kind of noise takes its own path (see C4). OTA1's sampled part is
       32 uV, so the 0.73 pF added to x1 for noise is removed.
     - ``noise``, ``int1_settle``.
   * - P4
     - moderate
     - Sixteen mod_dc runs of 31 to 40 CPU minutes take two waves on 8
       cores, 70 to 90 minutes before the other benches.
     - mod_dc runs 160 clocks instead of 200. The other benches stay short,
       and the soa runs take about 9 minutes each. No step-control lever was
       adopted. With the off-grid row at every corner the CI run took 111
       minutes, so that row is held at tt and ss_cold only. The clean-clone
       run of 2026-12-20 with fourteen runs took 81 minutes and 30823 s of CPU.
     - CI's wall and CPU time, printed by ``.ci/run``.
   * - P5
     - moderate
     - Holding only the summing nodes at VCMI in reset leaves both OTAs
       open loop, so an OTA1 offset near 0.8 mV puts x1 0.17 to 0.29 V off
       at release.
     - The summing nodes are held at VCMI and each integrator's outputs are
       shorted by a long-channel transmission gate while RST_N is low. With
       2 mV in series with OTA1's input, x1 leaves reset at -33 mV (ss_cold)
       and -10 mV (ff_cold) with -0.4375 FS, most of it from the input, since
       CLK runs through reset.
     - ``make reset-recovery``: 2 mV at OTA1's input, and RST_N released
       150 ns before CLK starts, at ss_cold and ff_cold.
