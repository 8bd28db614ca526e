firsigma datasheet
==================

firsigma is a second-order, nine-level switched-capacitor delta-sigma
modulator on IHP SG13G2 sg13_lv devices. It samples at 20 MS/s with an
oversampling ratio of 16 (625 kHz band) and converts ±0.6 V differential full
scale. The feedback DAC has eight 125 fF cap_cmim elements per side, selected
through a butterfly scrambler, and a calibration block (``rtl/dac_cal.sv``)
estimates each element's error in the background and removes it from the
output. Every figure names the run that made it and says whether it comes from
the schematic with estimated wire loads, from int1's extracted layout, or from
the real-number model with the block parameters of a corner's schematic.

Operation
---------

Both integrators delay and integrate in phase 2. In phase 1 the eight unit
caps of each side sample the input through bootstrapped switches, int2 samples
x1, and the quantizer's adders track u, x1, x2 and their thresholds. The
comparators are strobed on CLK's falling edge, and a chain of gates delays
both phases behind CLK. Six more gates and a NOR hold phase 1 on after the
delayed CLK falls, so phase 2 starts 4.0 ns (ff_cold) to 8.9 ns (ss_hot) after
CLK falls and lasts 23.2 ns (ff_cold) to 20.8 ns (ss_hot) in the CI run. The
adder therefore sees u a little early; that error enters
ahead of the quantizer and the loop shapes it. The logic clock is CLK delayed
by the same chain. On its falling edge, past the slowest decision, the
scrambler registers the latched thermometer code, so the element selects
change once a clock and settle before phase 2. In phase 2 each unit cap's
bottom plate is driven to VREFP or VREFN by its select bit while int1
integrates the difference.

    x1(n+1) = x1(n) + 0.5 (u(n) - d(n))
    x2(n+1) = x2(n) + 2 x1(n)
    y(n)    = u(n) + 4 x1(n) + x2(n),   v(n) = Q9(y(n))

Codes run from -4 to +4 in steps of 0.15 V differential.

The DAC's element errors reach the code through ETF = 2 z^-1 - z^-2 with a
minus sign, v = u + NTF q - ETF sum e_i n_i, where n_i = b_i - c/8 is element
i's select bit less its share of the code. The calibration correlates the
high-passed code with each element's high-passed ETF(n_i) over a block of 2^22
clocks, removes the cross-correlation that the butterfly leaves between
elements, and adds ETF sum e^_i n_i back to the code, so DOUT = v + ETF sum
e^_i n_i. Calibration_ below gives the details.

While RST_N is low, each integrator's summing nodes are held at VCMI and its
two outputs are shorted together by a long-channel transmission gate. The
CMFB keeps their common mode at VCM meanwhile, and the OTAs stay in a closed
loop, so an OTA offset cannot drive an output to a rail. Both integrators
leave reset near zero, and the loop starts from there whether CLK is already
running or starts later. The same pin resets the scrambler and the
calibration. A scrambler LFSR found at zero steps on from its seed, so the
scrambler runs from the first logic-clock fall after RST_N rises even when
no edge came while RST_N was low, as in the simulation model whenever CLK
starts with or after the release.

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
     - 1.08 to 1.32 V logic supply
   * - RST_N
     - in
     - reset, active low, of the logic and of both integrators
   * - CODE[3:0]
     - out
     - raw code 0 to 8, registered on the logic clock
   * - DOUT[15:0]
     - out
     - corrected output, two's complement, 4096 counts a code step
       (v = +4 reads 16384)

The logic block ``dac_cal`` holds the scrambler and the calibration. Besides
the loop's own signals (the thermometer code in, the element selects out) it
has a read port for the estimates.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - logic clock, CLK delayed by the clock generator; the scrambler
       registers therm on its falling edge and the calibration runs on its
       rising edge; asynchronous reset
   * - therm[7:0]
     - in
     - comparator thermometer code of the conversion
   * - sel[7:0]
     - out
     - element selects, the scrambled thermometer code, changing once a
       clock just after clk falls
   * - code[3:0], dout[15:0]
     - out
     - CODE and DOUT
   * - est_index[2:0], est_value[15:0]
     - in, out
     - estimate of element est_index in 2^-16 of an element, signed
   * - est_update, est_skip
     - out
     - one-clock pulses: new estimates committed, or a block skipped and the
       last estimates kept

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - int1
     - OTA1 (folded cascode, PMOS input, switched-capacitor CMFB), 8 unit caps
       of 125 fF per side, Cint1 of 2 pF per side as sixteen of the same
       units, top-plate and reference switches, DAC drivers, one bootstrap
       circuit per side shared by its eight input switches, and the reset
       switches
   * - int2
     - OTA2 (folded cascode, PMOS input, switched-capacitor CMFB), Cs2 of
       0.5 pF and Cint2 of 0.25 pF per side, long-channel transmission gates
       on x1, and the reset switches
   * - quantizer
     - 16-segment rppd ladder, eight passive adders (1:4:1:1 of 20 fF), and
       eight comparators, each a resistor-loaded preamplifier, a PMOS-input
       StrongARM and an SR latch
   * - clockgen
     - non-overlapping phases, early phases, comparator strobe and logic clock
       from CLK; six long-channel inverters delay the phases and the logic
       clock behind the strobe
   * - bias
     - 10 uA copies for each integrator and VCMI (about 0.25 V)
   * - scrambler
     - 31-bit LFSR advanced 12 steps a clock, from its seed when it is at
       zero, driving a three-stage butterfly from the thermometer code
       registered on the logic clock's falling edge, run in the loop through
       d_cosim
   * - dac_cal
     - the scrambler, the Walsh-domain correlators, the block solver and the
       correction (``rtl/dac_cal.sv``), placed and routed by the kit's
       OpenROAD flow

Results
-------

All figures are from the clean-clone CI run of ``signoff run`` on 2026-12-23
(the CI run, commit 8a64b42, 3544 s on 8 cores) unless a row or paragraph names
another run. The transistor figures come
from the schematic with estimated wire loads, the extracted int1 figures from
its layout, and the SNDR figures from the real-number model with the block
parameters of the same corner's schematic. Corners: tt (1.2 V, 27 C), ss_hot
(1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C).

.. list-table:: Summary, worst corner of each row
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Result
     - Source
   * - DC error, sinc2 mean of 128 codes
     - -0.5, 0, +0.5 FS, every corner
     - 0.5 % FS
     - 0.108 (ff_cold, -0.5 and +0.5 FS)
     - schematic
   * - DC error after a late start
     - 0 FS, ff_cold, CLK and RST_N after the ramp
     - 0.5 % FS
     - 0.000
     - schematic
   * - select words at the commonest inner code after a late start
     - 0 FS, ff_cold, CLK and RST_N after the ramp
     - 2 at least
     - 56 in 144 conversions at code 4
     - schematic
   * - phase 2 selecting other than the thermometer count, SEL edges in p2
     - the twelve runs of -0.5, 0 and +0.5 FS
     - 0, 0
     - 0, 0 (SEL at least 1.09 ns before p2)
     - schematic
   * - DC error off the DAC levels
     - -0.4375 FS, tt and ss_cold
     - 0.5 % FS
     - 0.066 (tt)
     - schematic
   * - transistors against the model, sinc2 mean
     - the same inputs
     - 0.5 % FS
     - 0.108 (ff_cold, -0.5 and +0.5 FS)
     - schematic and model
   * - start-up
     - supply ramp to CM within 30 mV
     - 2 us
     - 0.72 (ss_hot, ss_cold)
     - schematic
   * - analog power
     - 1.2 V, tt
     - 3.2 mW
     - 1.62
     - schematic
   * - phase margin, int1 and int2, differential and CM
     - both phases, every corner
     - 60 deg
     - 68.3 (int1 phase 1, ss_cold)
     - schematic
   * - phase margin, int1 differential
     - phase 2, every corner
     - 60 deg
     - 74.3 (ff_cold)
     - extracted
   * - OTA1 DC gain in place (stretch)
     - ss_cold
     - 55 dB
     - 52.9, missed
     - schematic
   * - int1 settling to 0.1 % of a full DAC step
     - ss_hot and ss_cold
     - 20 ns
     - 17.0 (ss_cold)
     - schematic
   * - comparator offset sigma
     - 30 samples, tt
     - 5 mV (1.2 mV target)
     - 1.14
     - schematic
   * - input-referred in-band noise, an estimate
     - 125 C, every corner
     - 100 uVrms
     - 54.4 (ff_cold)
     - schematic
   * - SNDR at -3 dBFS, 0.5 % RMS element errors, after 2^22 clocks
     - every corner's block parameters
     - 60 dB (62 stretch)
     - 63.33 (ff_cold)
     - model
   * - largest MOS terminal voltage, int1 and quantizer
     - ff_cold, -1, +1, +1.5 FS
     - 1.6 V
     - 2.017, missed
     - schematic
   * - slowest mid-rail switch
     - every corner
     - 7 time constants
     - 10.85 (ss_cold)
     - schematic
   * - logic bench failures, unknown outputs after reset
     - Icarus
     - 0, 0
     - 0, 0
     - RTL
   * - route violations, setup and hold slack, decision to select
     - slow and fast corners, 5 % derate
     - 0, 0 ns, 0 ns, 5 ns
     - 0, 0.33 ns, 0.090 ns, 4.47 ns
     - routed logic

Whole modulator (mod_dc)
~~~~~~~~~~~~~~~~~~~~~~~~

Each run converts a DC input for 154 clocks from a supply ramp, with the
scrambler in the loop, and decodes the sinc2-weighted mean of 128 codes that
start 8 clocks after the measured start-up. The error is in percent of full
scale (0.6 V differential). -0.4375 FS lies a quarter LSB off a DAC level, so
a loop whose integrators had stopped could not decode it exactly.

The same bench then runs the model at this corner's block parameters (OTA
gains, settling, adder gains; no noise and no mismatch, as the transistor run
has none) for the same clocks after reset, and prints the difference of the
two sinc2 means as model_diff_pct. In the CI run the model's mean equals every
input exactly (-2, 0, +2 and -1.75 codes), so each difference equals the
transistor error in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - error at -0.5 / 0 / +0.5 FS (% FS)
     - error at -0.4375 FS (% FS)
     - start-up (us)
     - analog power (mW)
   * - tt
     - 0.084 / 0.000 / 0.084
     - 0.066
     - 0.67
     - 1.62
   * - ss_hot
     - 0.060 / 0.000 / 0.060
     - not run
     - 0.72
     - 1.39
   * - ss_cold
     - 0.054 / 0.000 / 0.054
     - 0.054
     - 0.72
     - 1.33
   * - ff_cold
     - 0.108 / 0.000 / 0.108
     - not run
     - 0.67
     - 1.90

In the CI run every corner converted every input. The late start at ff_cold
with 0 FS, in which CLK starts and RST_N is released 50 ns after a 100 ns
supply ramp (row ``mod_late_start``), gave 0.000 % FS with start-up in
0.62 us, and every one of its 144 phase-2 checks passed. The bench also
counts the distinct select words at the commonest inner code, read in the
middle of each phase 2 after start-up; a scrambler that never runs gives
one. In the late start it found 56 words in 144 conversions at code 4 (row
``mod_late_start_scrambled``, 2 at least). In the twelve runs of -0.5, 0 and +0.5 FS SEL settled 1.09 ns
(ff_cold) to 2.07 ns (ss_hot) before p2, and the commonest inner code met 8
to 55 select words (8 where it was one element or seven, each of which has
eight words). The off-grid input is held at tt and
ss_cold only, to keep CI's time. In every phase 2 after start-up the
bench compares the count of selected elements with the thermometer count and
fails on any difference, and it fails on any SEL edge while p2 is high. It
prints how long SEL settled before p2 rose as select_lead_ns. The scrambler runs in the loop with a
clock-to-select delay of 3.0 ns at the slow corners, 1.9 ns at tt and 1.15 ns
at ff_cold, plus 0.2 ns in the bridges. At the slow corners that places SEL
5 ns after a decision taken 1.5 ns after the strobe, and the other corners
scale it by the routed logic's fast-to-slow ratio.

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

Leaving reset (make reset-recovery)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make reset-recovery`` runs the mod_dc testbench at -0.4375 FS at ss_cold
and ff_cold in two stressed start-ups, outside CI. In the first, 2 mV stands
in series with OTA1's inverting input and CLK runs through reset as in CI. In
the second, RST_N rises at the end of a 100 ns supply ramp and CLK starts
150 ns later. The testbench reads each integrator's differential output 1 ns
before RST_N rises. Without the output short, the design review (P5) found
that an offset of 0.8 mV would put x1 0.17 to 0.29 V off at that moment. The
figures are from the schematic (``benches/reset.toml``). The offset runs are
from the run of 2026-12-23 before the scrambler's zero guard; CLK runs through
their reset as in CI's default start-up, which seeds the scrambler with or
without the guard. The early-release runs are from
``signoff sim`` of 2026-12-23 with the guard, since no logic-clock edge comes
during that reset; the commonest inner code met 26 (ss_cold) and 27
(ff_cold) select words (row ``early_release_scrambled``), and the error,
start-up and states at release came out as in the first runs.

.. list-table::
   :header-rows: 1

   * - Start-up
     - Corner
     - x1, x2 at release (mV)
     - start-up (us)
     - error (% FS)
   * - 2 mV at OTA1's input
     - ss_cold
     - -33.4, 0.0
     - 0.72
     - 0.403
   * - 2 mV at OTA1's input
     - ff_cold
     - -9.9, 0.0
     - 0.67
     - 0.439
   * - RST_N 150 ns before CLK
     - ss_cold
     - 2.1, 0.0
     - 0.77
     - 0.018
   * - RST_N 150 ns before CLK
     - ff_cold
     - 0.1, 0.0
     - 0.62
     - 0.054

Every run passed each select check after start-up and saw no SEL edge in
phase 2. With the offset, about 0.33 % FS of each error is the 2 mV itself,
referred to the 0.6 V full scale. Most of x1 at release comes from the input,
not the offset. In the CI run, with no offset, x1 left reset 8 to 36 mV from
zero at ±0.5 FS, with the input's sign, and at -32.8 mV at ss_cold with
-0.4375 FS, so the 2 mV added only 0.6 mV there. CLK runs through reset, so
each phase 2 still brings the sampled charge to the summing nodes through the
narrow hold switches. We take that to be the cause, and it was not traced
further.

SNDR with calibration (model_sndr)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SNDR rows run on the real-number model of the loop
(``model/firsigma_model.sv``), joined to the calibration logic and compiled by
Verilator. At each corner the bench first simulates the blocks on transistors
and gives the model their figures: OTA1 and OTA2 gain in place (clocks held in
phase 2), int1's settling residue at the end of phase 2 (a nine-clock
transient of int1 with its phase-2 load), int2's residue from its loop's unity
frequency, the gains of one adder slice from u, x1, x2 and the ladder tap to
the comparator input, and the noise estimate's three terms at the corner's own
temperature. The eight element errors are drawn once from a fixed seed, with
their mean removed and scaled to exactly 0.5 % RMS, and each comparator gets a
fixed-seed offset at the 1.2 mV design sigma. A -3 dBFS sine at 149.8 kHz runs
for one calibration block of 2^22 clocks, and a 2^16-point record of DOUT
follows. The same record's raw codes give the SNDR before correction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR at -3 dBFS after 2^22 clocks of correction (dB)
     - 60, stretch 62
     - 63.75
     - 63.67
     - 63.61
     - 63.33
   * - SNDR of the same record before correction (dB)
     - none
     - 59.35
     - 59.37
     - 59.30
     - 59.08
   * - residual error of the unit-element estimate, RMS (% of an element)
     - none
     - 0.051
     - 0.046
     - 0.032
     - 0.050
   * - OTA1 / OTA2 gain in place given to the model (dB)
     - none
     - 52.0 / 53.3
     - 49.1 / 49.2
     - 52.9 / 53.7
     - 53.7 / 54.8

The residual error is the RMS over the eight elements of estimate less
injected error, both with their mean removed, since a common error of every
element is a gain error that the calibration does not estimate. With six noise
seeds at tt, in a run before the registered select path, the SNDR ranged from
63.24 to 63.62 dB, so a single record reads within about 0.2 dB. The present
circuit was not run with several seeds, and its 63.75 dB at tt lies just above
that range.

The error budget sets each term's analytic figure beside a model run with that
impairment alone at the same corner (``budget_*_dbc`` and ``model_*_dbc`` in
the bench's output). At tt in the CI run:

.. list-table::
   :header-rows: 1

   * - Term, at -3 dBFS (dBc)
     - analytic
     - model, impairment alone
   * - quantization, nine levels, NTF (1 - z^-1)^2
     - -64.15
     - -64.07
   * - comparator offsets, 1.2 mV sigma at the comparator
     - -74.12
     - -74.24
   * - kT/C
     - -79.46
     - -80.17
   * - OTA1 thermal noise, sampled
     - -80.63
     - -80.65
   * - flicker and current noise in band
     - -84.45
     - -85.26
   * - element errors of 0.5 % RMS, uncorrected
     - -61.27
     - -61.13
   * - element errors left after one block
     - -81.86 (0.050 % left)
     - -81.43 (0.051 % left)
   * - adder gains, finite OTA gain, settling
     - below the model's resolution (-77.7 dBc)
     - below the model's resolution

The analytic sum gives 63.44 dB against the 63.75 dB that the corrected model
record reads. Finite OTA gain and incomplete settling barely move the loop's
in-band NTF at these figures (a leak of about 0.0013 a clock in int1, a residue of
about 2e-4), so their terms lie far below what a difference of two model runs
can resolve.

Calibration
~~~~~~~~~~~

The calibration works in the Walsh domain. Each clock the eight select bits
of the conversion go through an 8-point Walsh-Hadamard transform, then ETF and
the high-pass 1 - z^-1, and each of the seven non-zero components is
multiplied by the high-passed code and summed, beside its own energy. The
butterfly's cross-correlation between elements depends only on the XOR of
their indices, so it is diagonal in this domain, and these sums are exactly
the transforms of the architecture's eight correlations and XOR-class sums.
Component 0 carries only the decorrelating term v/8 and the mean of the
errors, which is a gain error, so it is dropped. At the end of a block seven
sequential divisions and an inverse transform give the eight estimates.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - block K
     - 2^22 clocks of sums, then about 191 clocks of solving while the sums
       hold, so an estimate every K + 191 clocks
   * - correlation sums
     - 31 bits (at most 192 a clock over 2^22 clocks, signed)
   * - energy sums, total
     - 32 and 35 bits
   * - estimates
     - 13 bits in 2^-16 of an element, clamped to ±4 % (±2621)
   * - skip
     - a block whose total energy is under 80 K (r(0) under 1.25 K, a DC
       input beyond about 0.79 FS) keeps the previous estimates
   * - correction
     - DOUT = 4096 (c - 4) + round((2 S(k-1) - S(k-2)) / 128), with
       S = sum_i e^_i (8 b_i - c), registered with CODE and no extra latency

The logic bench (``logic_tb``) runs the calibration around the model in
Icarus with blocks of 2^16 clocks: errors of +3 % and -2 % on two elements come
back with their signs within 1.2 % (three times a short block's scatter), every
estimate agrees with a Python reference written apart from the RTL within four
words, DOUT matches the reference on every clock, a block parked at +FS is
skipped and keeps its estimates, and a -3 dBFS record after it is better
corrected than uncorrected. The reset tests fail on any unknown output. The
scrambler is checked clock by clock against the reference over 65,539 clocks
of random codes, and over 64 clocks at mid-scale from a start that no reset
edge reaches, with every flop at zero as in the Verilator model, where it must
also show more than one select word.

A DC input held beyond about 0.79 FS for a whole block overloads the
quantizer, and a block's estimates there would come out smaller than the
errors. Such a block fails the energy check and keeps the estimates it had
(failure notes and ``doc/long_runs.rst``).

Logic implementation (flow)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``dac_cal`` goes through the kit's stock OpenROAD flow (``flow/``,
``benches/flow.py``) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty of sg13g2_stdcell, and is timed at each corner alone with a 5 %
derate. The decision-to-select figure is the logic clock's fall after the
decision (3.3 ns after the strobe at the latest corner, less the comparator's
1.5 ns) plus the routed path from clk's falling edge to sel, clock tree
included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result (CI run)
   * - route violations (DRC and antenna)
     - 0
     - 0
   * - worst setup slack, slow corner (ns)
     - at least 0
     - 0.33 (1.86 at the fast corner)
   * - worst hold slack, fast corner (ns)
     - at least 0
     - 0.090 (0.292 at the slow corner)
   * - decision to select, slow / fast corner (ns)
     - 5
     - 4.47 / 2.94
   * - cells, core area
     - reported
     - 12,721 cells, core 0.380 mm2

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
     - 15.9
     - 17.0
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
     - 61.5
   * - largest MOS terminal voltage in int1 and the quantizer (V, soa)
     - 1.6
     - not run
     - not run
     - not run
     - 2.017 (missed)

The sign-off run draws comparator mismatch at tt only. The voltage check runs
at ff_cold, the highest supply, at -1, +1 and +1.5 FS, and leaves out the gate
to bulk voltage of the switches on the boosted lines only while their channel
is inverted (``doc/device_voltages.rst``).

The settling time counts from the rise of p2 until x1 stays within 0.1 % of
the step, and the step's final value is taken where p2 first leaves 1 % of the
supply, before its falling edge injects charge. The window from the rise of p2
to that point is 21.5 ns at ss_hot and 21.2 ns at ss_cold.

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
     - 31.8
     - 32.2
     - 32.2
     - 32.4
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
     - 53.1
     - 52.5
     - 52.5
     - 54.4

ss_hot and ss_cold give the same figures because the row runs at 125 C.

First integrator layout
~~~~~~~~~~~~~~~~~~~~~~~

int1 is drawn by script from the kit's PCells (``make layout``), 1288 x
167 um, 0.216 mm2, with the sixteen DAC units and Cint's 32 units in one
common-centroid array inside a ring of dummies. ``signoff run
signoff/int1.toml`` in the CI run passed DRC, LVS and the planted layout fault,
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
     - 75.80
     - 82.39
     - 73.71
     - 51.97
   * - ss_hot
     - 76.43
     - 82.44
     - 73.75
     - 49.11
   * - ss_cold
     - 78.88
     - 83.03
     - 72.93
     - 52.86
   * - ff_cold
     - 74.27
     - 83.53
     - 71.03
     - 53.69

The whole-modulator figures above still come from int1's schematic. With the
extracted int1 the loop misses the DC rows at ss_cold (pending list). With the
extracted int1 in its place, the settling testbench at ss_cold gives the
schematic's DAC step (-301.2 and +296.5 mV) and settles in 19.02 ns against
20 ns (``doc/layout.rst``, run of 2026-12-23).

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

The model's spectra before and after correction, and each element's error
beside its estimate after one block, are from ``make model-plots`` (model_sndr
at tt, the real-number model with the block parameters of the tt schematic).

.. image:: img/model_spectra.png

.. image:: img/model_estimates.png

SNDR against input level and the calibration against block length are from
``make model-long`` at tt, on the same model (``doc/long_runs.rst`` has the
tables, the long spectrum and the DC transfer). The peak SNDR is 64.5 dB at
-1 dBFS after correction and 61.5 dB before it, and the dynamic range 66.6 dB.
Blocks of 2^16 clocks are the shortest that reach 60 dB at -3 dBFS.

.. image:: img/model_long_amplitude.png

.. image:: img/model_long_blocks.png

The noise plot is from the tt run at 125 C that ``make noise-check`` starts
with, on the schematic. It draws the flicker and current noise of the in-band
path referred to the input. kT/C and OTA1's sampled noise have no density in
the held circuit, so they are drawn as the flat density that gives their
in-band figure.

.. image:: img/noise.png

Running it
----------

The PDK must be at ``$PDK_ROOT/ihp-sg13g2`` and OpenROAD-flow-scripts at
``$FLOW_HOME``. ``make setup`` installs the Python packages and builds the
scrambler for d_cosim. The main commands are:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make test``
     - the pytest cases, then ``signoff run`` on ``signoff/firsigma.toml`` and
       ``signoff/int1.toml``, then the pending list (about 60 minutes on 8
       cores)
   * - ``make dc VIN_FS=0.5 CORNER=tt``
     - one whole-modulator conversion on transistors, with its model
       comparison
   * - ``signoff sim signoff/firsigma.toml model_sndr --corner tt``
     - the block runs and the model's SNDR with calibration at one corner
       (about 3 CPU minutes)
   * - ``make logic``
     - the logic bench in Icarus
   * - ``make flow``
     - dac_cal through the OpenROAD flow (about 14 minutes on 2 cores)
   * - ``make model-long``, ``make model-plots``
     - the long model runs and the datasheet's model plots
   * - ``make layout``
     - int1's GDS and its LVS netlist into ``build/layout``
