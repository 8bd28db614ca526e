firsigma datasheet
==================

firsigma is a second-order, nine-level switched-capacitor delta-sigma
modulator on IHP SG13G2 sg13_lv devices. It samples at 20 MS/s with an
oversampling ratio of 16 (625 kHz band) and converts ±0.6 V differential full
scale. The feedback DAC has eight 125 fF cap_cmim elements per side, selected
through a butterfly scrambler. This datasheet describes the schematic as it is
now. Every figure names the run that made it and comes from the schematic with
estimated wire loads; no layout has been drawn and the real-number model is
not built yet.

Operation
---------

Both integrators delay and integrate in phase 2. In phase 1 the eight unit
caps of each side sample the input through bootstrapped switches, int2 samples
x1, and the quantizer's adders track u, x1, x2 and their thresholds. The
comparators are strobed about 2 ns before phase 1 ends, so the adder sees u a
little early; that error enters ahead of the quantizer and the loop shapes it.
The latched thermometer code goes through the scrambler, and in phase 2 each
unit cap's bottom plate is driven to VREFP or VREFN by its select bit while
int1 integrates the difference.

    x1(n+1) = x1(n) + 0.5 (u(n) - d(n))
    x2(n+1) = x2(n) + 2 x1(n)
    y(n)    = u(n) + 4 x1(n) + x2(n),   v(n) = Q9(y(n))

Codes run from -4 to +4 in steps of 0.15 V differential.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - in
     - input, 0.6 V common mode, ±0.3 V each side at full scale
   * - VREFP, VREFN
     - in
     - 0.9 V and 0.3 V references, each with 1 nF at the pin
   * - VCM
     - in
     - 0.6 V, output common mode of both OTAs and adder reset level
   * - IBIAS
     - in
     - 10 uA drawn out of the pin by the bench current source
   * - CLK
     - in
     - 20 MHz, 50 % duty
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V analog supply
   * - VDDD, VSSD
     - supply
     - logic supply
   * - RST_N
     - in
     - scrambler reset, active low (it also reaches both integrators, where
       nothing acts on it yet)
   * - T[7:0]
     - out
     - comparator thermometer code (the raw code is its count minus 4)

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - int1
     - OTA1 (folded cascode, PMOS input, switched-capacitor CMFB), 8 unit caps
       of 125 fF per side, Cint1 of 2 pF per side in two halves, top-plate
       and reference switches, DAC drivers, and one bootstrap circuit per side
       shared by its eight input switches
   * - int2
     - OTA2 (folded cascode, PMOS input, switched-capacitor CMFB), Cs2 of
       0.5 pF and Cint2 of 0.25 pF per side, long-channel transmission gates
       on x1
   * - quantizer
     - 16-segment rppd ladder, eight passive adders (1:4:1:1 of 20 fF), and
       eight comparators, each a resistor-loaded preamplifier, a PMOS-input
       StrongARM and an SR latch
   * - clockgen
     - non-overlapping phases, early phases, comparator strobe and logic clock
       from CLK
   * - bias
     - 10 uA copies for each integrator and VCMI (about 0.25 V)
   * - scrambler
     - 31-bit LFSR advanced 12 steps a clock driving a three-stage butterfly,
       run in the loop through d_cosim

Results
-------

All figures are from the schematic with estimated wire loads, from the
clean-clone CI run of ``signoff run`` on 2026-12-20 unless a paragraph names
another run. Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold
(1.08 V, -40 C), ff_cold (1.32 V, -40 C).

Whole modulator (mod_dc)
~~~~~~~~~~~~~~~~~~~~~~~~

Each run converts a DC input for 160 clocks from a supply ramp, with the
scrambler in the loop, and decodes the sinc2-weighted mean of 128 codes that
start 8 clocks after the measured start-up. The error is in percent of full
scale (0.6 V differential). -0.4375 FS lies a quarter LSB off a DAC level, so
a loop whose integrators had stopped could not decode it exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - error at -0.5 / 0 / +0.5 FS (% FS)
     - error at -0.4375 FS (% FS)
     - start-up (us)
     - analog power (mW)
   * - tt
     - 0.078 / 0.006 / 0.078
     - 0.066
     - 0.67
     - 1.62
   * - ss_hot
     - 0.054 / 0.000 / 0.060
     - not run
     - 0.77
     - 1.39
   * - ss_cold
     - 0.060 / 0.000 / 0.060
     - 0.054
     - 0.77
     - 1.33
   * - ff_cold
     - 0.102 / 0.006 / 0.108
     - not run
     - 0.67
     - 1.90

Every corner converts every input. The off-grid input is held at tt and
ss_cold only, to keep CI's time. The slow corners had locked at code -4 for
-0.5 FS in earlier runs, because d_cosim lost scrambler output events when the
eight thermometer lines fell together. The thermometer-to-select path that
allows it is still combinational, so it can come back, and the fix that
registers the code is described in the failure notes and is not in the
circuit yet.

Power is the mean power delivered into the IP over the decoded window at
VDDA, VREFP, VREFN, VCM and IBIAS, each pin's reading turned into power with
the same sign; the logic supply is not counted. The IBIAS pin drives its
10 uA out of the IP into the bench's current sink, so its term is negative, a
few microwatts, and the 10 uA itself is paid for at VDDA.

With mismatch at tt, ``make mismatch`` (three fixed seeds, outside CI, run
of 2026-12-20 on the circuit before Cint was drawn as units) gave these
errors, every one inside the 0.5 % FS of the main function.

.. list-table::
   :header-rows: 1

   * - Input
     - sample 1
     - sample 2
     - sample 3
   * - +0.5 FS
     - 0.006
     - 0.313
     - 0.042
   * - -0.4375 FS
     - 0.018
     - 0.174
     - 0.186

The second sample at +0.5 FS reads highest, and its codes reach 0 and 4
around the level more often than the other samples' do. Its cause was not
traced further. Start-up took 0.67 to 0.72 us and power 1.60 to 1.64 mW over the six
runs.

Integrator loops (int1_ac, int2_ac)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loops are broken at the OTA core outputs with the clocks held, on the
operating point of a settled transient. Both integrators are measured in both
phases, because in phase 1 int2 and the adders load x1 and Cs2 leaves int2's
summing node, which raises each feedback factor.

.. list-table::
   :header-rows: 1

   * - Phase margin (deg)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - int1 phase 2, differential
     - 74.2
     - 75.5
     - 79.1
     - 72.1
   * - int1 phase 2, common mode
     - 83.0
     - 83.3
     - 84.4
     - 83.9
   * - int1 phase 1, differential
     - 72.2
     - 70.8
     - 68.1
     - 69.3
   * - int1 phase 1, common mode
     - 95.0
     - 98.0
     - 102.0
     - 93.5
   * - int2 phase 2, differential
     - 79.7
     - 83.8
     - 88.0
     - 77.3
   * - int2 phase 2, common mode
     - 93.9
     - 98.3
     - 100.6
     - 91.9
   * - int2 phase 1, differential
     - 72.8
     - 71.6
     - 70.5
     - 73.4
   * - int2 phase 1, common mode
     - 83.0
     - 83.3
     - 82.4
     - 84.0

OTA1's DC gain in place is 52.0 dB at tt, 49.1 at ss_hot, 52.9 at ss_cold and
53.7 at ff_cold, short of the 55 dB stretch goal at ss_cold. The PDK's NMOS
keeps its output conductance high even at 2 um, and longer cascodes reach
55 dB only by moving the fold pole near the loop's crossover.

Settling, offset, switches, device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - int1 settling to 0.1 % of a full DAC step (ns, int1_settle)
     - 20
     - not run
     - 16.1
     - 16.9
     - not run
   * - comparator offset sigma at its input, 30 samples (mV, comp_offset)
     - 5, target 1.2
     - 1.14
     - not run
     - not run
     - not run
   * - time constants of the slowest mid-rail switch (switch_ron)
     - at least 7
     - 29.1
     - 16.8
     - 10.9
     - 61.6
   * - largest MOS terminal voltage in int1 and the quantizer (V, soa)
     - 1.6
     - not run
     - not run
     - not run
     - 2.018 (missed)

The sign-off run draws comparator mismatch at tt only. The voltage check runs
at ff_cold, the highest supply, at -1, +1 and +1.5 FS, and leaves out the gate
to bulk voltage of the switches on the boosted lines only while their channel
is inverted (``doc/device_voltages.rst``).

The settling time counts from the rise of p2 until x1 stays within 0.1 % of
the step, and the step's final value is taken where p2 first leaves 1 % of the
supply, before its falling edge injects charge. The window from the rise of p2
to that point is 21.6 ns at ss_hot and 21.2 ns at ss_cold.

Noise
~~~~~

ngspice has no periodic noise analysis, so the input-referred in-band noise is
an estimate from .noise runs of int1 with its clocks held, plus kT/C. Each kind
of noise is referred to the input by its own path (``doc/noise.rst``): kT/C of
the sampling as 4kT/(Cs OSR), OTA1's thermal noise as its sampled variance on
the summing nodes at the end of phase 2 with gain 1 over OSR, and flicker and
current noise in band, with each side's sampling capacitors replaced by
1/(Cs fs). Clocked transients of int1 with seeded noise sources agree with
this referral: 1.027 +- 0.089 in power for a source at OTA1's input and 1.154
+- 0.089 for a current into a summing node, at tt (``make noise-check``,
results in ``doc/noise.rst``).

.. list-table::
   :header-rows: 1

   * - At 125 C (uVrms)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - kT/C
     - 36.8
     - 35.2
     - 35.2
     - 38.6
   * - OTA1 thermal, sampled
     - 32.0
     - 32.4
     - 32.4
     - 32.6
   * - flicker in band
     - 21.0
     - 21.7
     - 21.7
     - 20.3
   * - current noise in band
     - 2.8
     - 2.8
     - 2.8
     - 3.1
   * - total, against 100
     - 53.2
     - 52.6
     - 52.6
     - 54.5

ss_hot and ss_cold give the same figures because the row runs at 125 C.

First integrator layout
~~~~~~~~~~~~~~~~~~~~~~~

int1 is drawn by script from the kit's PCells (``make layout``), 1266 x
161 um, 0.204 mm2, with the sixteen DAC units and Cint's 32 units in one
common-centroid array inside a ring of dummies. ``signoff run
signoff/int1.toml`` of 2026-12-20 passed DRC, LVS and the planted layout fault,
and met pm_int1_dm on the extracted netlist at every corner (the figures are
from the extracted layout).

.. list-table::
   :header-rows: 1

   * - Corner
     - PM diff., phase 2 (deg)
     - PM CM, phase 2 (deg)
     - PM diff., phase 1 (deg)
     - OTA1 gain (dB)
   * - tt
     - 74.81
     - 83.11
     - 72.65
     - 51.98
   * - ss_hot
     - 75.46
     - 83.14
     - 72.65
     - 49.11
   * - ss_cold
     - 77.98
     - 84.01
     - 71.73
     - 52.86
   * - ff_cold
     - 73.26
     - 84.23
     - 69.96
     - 53.71

The whole-modulator figures above still come from int1's schematic. With the
extracted int1 in its place, the settling testbench at ss_cold gives the
schematic's DAC step (-294.7 and +302.9 mV) and settles in 18.32 ns against
20 ns (``doc/layout.rst``).

.. image:: img/int1_layout.png

Plots
-----

The plots in ``doc/img`` are made by ``python/firsigma/plots.py``, one per
call, and each names the run folder that made it and whether it comes from
the schematic. The whole-modulator plot is from the tt run at +0.5 FS of the
CI run.

.. image:: img/mod_dc.png

The loop gain of int1 with its clocks held in phase 2 is from
``signoff sim signoff/firsigma.toml int1_ac --corner tt`` on the schematic
(74.2 deg of differential phase margin at 164 MHz).

.. image:: img/int1_loop_p2.png

The noise plot is from the tt run at 125 C that ``make noise-check`` starts
with, on the schematic. It draws the flicker and current noise of the in-band
path referred to the input. kT/C and OTA1's sampled noise have no density in
the held circuit, so they are drawn as the flat density that gives their
in-band figure.

.. image:: img/noise.png
