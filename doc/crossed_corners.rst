Crossed corners
===============

The four corners that signoff holds (tt, ss_hot, ss_cold, ff_cold) move process,
supply, temperature and passives together. Here each block's shortest testbench
runs once at the crossings the specification's ranges also allow: skewed
process at the low supply, fast devices hot at the low supply, slow devices
cold at the high supply, and passives at the opposite extreme from the
transistors. These runs sit outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - sf_cold
     - sf
     - 1.08
     - -40
     - typical
   * - sf_hot
     - sf
     - 1.08
     - 125
     - typical
   * - fs_cold
     - fs
     - 1.08
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.08
     - 125
     - typical
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs

The corners live in ``benches/crossed.toml``, a configuration that only
``signoff sim`` reads, so CI never runs them. ``make crossed`` repeats every run
below and leaves one log a bench and corner in ``build/crossed``. One run looks
like this::

    signoff sim benches/crossed.toml int1_settle --corner ss_cold_bcs

Results
-------

Every figure is from the schematic, in the runs of ``make crossed`` of
2026-12-20 on the circuit with the reworked OTA1 and the settling testbench
that takes its final value before the phase-2 edge. They ran before Cint was
redrawn as sixteen DAC units a side (0.8 % less capacitance) and before the
loop-gain testbench took int1 whole, so int1's figures here come from the
earlier form of both. ``make crossed`` took 127 minutes of wall time and
117 minutes of CPU, one run at a time beside other work. The table gives each figure's worst value over the eight
corners, held to the limit of the row that judges it at the locked corners.
``int1_settle`` covers the clock generator, the bias block and the DAC path,
because it runs them from a supply ramp with int2 and the quantizer as load.
``comp_offset`` ran without mismatch, so it shows that the comparator decides
at every corner and gives no sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst corner
     - Worst value
     - Result
   * - int1_ac.pm_dm_deg
     - at least 60
     - ff_hot_low
     - 70.8
     - met
   * - int1_ac.pm_cm_deg
     - at least 60
     - ss_cold_high
     - 81.5
     - met
   * - int1_ac.pm_dm_p1_deg
     - at least 60
     - ss_cold_bcs
     - 66.1
     - met
   * - int1_ac.pm_cm_p1_deg
     - at least 60
     - ff_cold_wcs
     - 92.5
     - met
   * - int1_ac.gain_db
     - 55, stretch
     - sf_hot
     - 48.7
     - missed (stretch, held only at ss_cold)
   * - int2_ac.pm_dm_deg
     - at least 60
     - ff_cold_wcs
     - 79.4
     - met
   * - int2_ac.pm_cm_deg
     - at least 60
     - ff_cold_wcs
     - 91.8
     - met
   * - int2_ac.pm_dm_p1_deg
     - at least 60
     - ss_cold_bcs
     - 70.1
     - met
   * - int2_ac.pm_cm_p1_deg
     - at least 60
     - sf_cold
     - 81.7
     - met
   * - comp_offset.offset_mv, no mismatch
     - decides
     - every corner
     - within 0.125
     - met
   * - switch_ron.min_time_constants
     - at least 7
     - ss_cold_bcs
     - 10.9
     - met
   * - int1_settle.settle_ns
     - at most 20
     - ss_cold_high
     - 16.2
     - met
   * - int1_settle steps
     - 300 mV each way
     - every corner
     - 295.2 to 307.9 mV in size
     - met

Nothing failed at the crossed corners. Every block works at every one of
them: both integrators settle their common mode in the loop-gain runs, the
comparator decides, and the clock generator and the bias block start from the
supply ramp in ``int1_settle``, whose DAC steps are 300 mV each way. The
phase-2 window is 21.9 ns or longer, and the smallest time to spare is
5.8 ns (ss_cold_high). The phase-1 differential margin of int1 is the
smallest figure, 66.1 degrees at ss_cold_bcs, where slow devices meet small
passives.

An earlier run of the same corners, on the circuit before OTA1's rework, read
22.0 to 22.8 ns for ``int1_settle``. That figure was the length of the phase-2
window, because the testbench took its final value after phase 2 had begun to
fall.
