Long runs of the model
======================

The records that a transistor run cannot hold (the SNDR curve, long spectra,
the DC transfer over the whole range and the calibration's convergence) run on
the real-number model of the loop, joined to the calibration logic (dac_cal
with its scrambler) and compiled by Verilator. The model takes its OTA gains,
settling residues, adder gains and input-referred noise from transistor runs
of the blocks at one corner, the same block runs that model_sndr makes in CI.
Every figure here therefore comes from the model with the block parameters of
that corner's schematic. None of them is a whole-modulator transistor run.

The unit elements carry errors of exactly 0.5 % RMS with their mean removed,
drawn from the seed named "firsigma unit-element errors", and the comparators
carry offsets of 1.2 mV RMS from "firsigma comparator offsets". The model's
noise sources are seeded with "firsigma model noise". These are model_sndr's
draws, so the -3 dBFS point of the level sweep repeats model_sndr's own run.

Running them
------------

::

    make model-long              # CORNER=tt unless given

The target runs ``signoff sim benches/model_long.toml model_long --corner tt``
into ``build/model_long_tt`` and draws the four plots below into ``doc/img``
with ``python/firsigma/plots.py long``. The configuration also holds ss_cold.
Two of its rows hold the SNDR at -3 dBFS to the specification's 60 dB, so
signoff prints a verdict on them. Everything else is recorded here and gates
nothing.

At tt the bench took about 650 s of CPU, of which 106 s went to the block
runs, 54 s to building six Verilator models (one for each block length) and
494 s to 69 model runs, two at a time. The wall time was about 7 minutes. Each
run leaves its tables in the bench's folder (``amplitude.txt``, ``dc.txt``,
``blocks.txt``) and its records under ``model/``. The figures below are from
the runs of 2026-12-23, on the circuit with the integrators' reset and the
calibration's skip rule at r(0) below 1.25 K.

Block parameters
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
   * - OTA1 gain in place (dB)
     - 51.99
     - 52.86
   * - OTA2 gain in place (dB)
     - 53.34
     - 53.71
   * - int1 settling residue
     - 1.92e-4
     - 1.14e-4
   * - int2 settling residue
     - 5.8e-8
     - 2.6e-9
   * - adder gains u, x1, x2, ref
     - 0.0866, 0.3464, 0.0866, 0.0866
     - 0.0944, 0.3773, 0.0943, 0.0943
   * - noise kT/C, OTA, rest (uVrms)
     - 32.0, 27.9, 18.0
     - 27.0, 26.5, 16.1

SNDR against input level
------------------------

Each level is its own run: a sine near 150 kHz (bin 491 of 65536, 149.8 kHz),
2^22 clocks in which the calibration makes its first estimates, and then a
record of 2^16 points with a Hann window. DOUT gives the corrected SNDR and
CODE, in the same record, the uncorrected one. Below about -65 dBFS the tone
is smaller than the in-band noise, so the noise under the tone's own bins is
taken out with the density of the 32 bins either side. The dynamic range is
the level at which SNDR would reach 0 dB on a line of slope one fitted to the
levels from -80 to -50 dBFS. Higher levels are left out of that fit because
the loop makes tones between -50 and -30 dBFS, as described below.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - DOUT, corrected
     - CODE, uncorrected
   * - peak SNDR
     - 64.51 dB at -1 dBFS
     - 61.39 dB at -1 dBFS
   * - SNDR at -3 dBFS
     - 63.75 dB
     - 59.35 dB
   * - dynamic range
     - 66.8 dB
     - 61.9 dB
   * - largest distance of a fitted level from the line
     - 1.3 dB
     - 1.0 dB

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - SNDR corrected (dB)
     - SNDR uncorrected (dB)
   * - -80
     - -13.38
     - -17.18
   * - -75
     - -7.72
     - -13.07
   * - -70
     - -2.84
     - -7.84
   * - -65
     - 1.99
     - -3.12
   * - -60
     - 7.59
     - 1.67
   * - -55
     - 11.74
     - 6.55
   * - -50
     - 15.50
     - 10.98
   * - -45
     - 18.27
     - 15.40
   * - -40
     - 20.83
     - 18.69
   * - -35
     - 27.86
     - 24.97
   * - -30
     - 35.54
     - 30.93
   * - -25
     - 41.83
     - 36.34
   * - -20
     - 46.71
     - 41.15
   * - -15
     - 51.10
     - 46.12
   * - -10
     - 55.30
     - 51.12
   * - -5
     - 60.59
     - 56.51
   * - -3
     - 63.75
     - 59.35
   * - -1
     - 64.51
     - 61.39
   * - 0
     - 45.87
     - 45.84

The correction gains 3 to 6 dB at most levels, because the scrambled element
errors add a floor that hardly depends on the input (2 dB at -40 dBFS and
nothing at 0 dBFS). Two stretches leave the slope-one line. At -45 and
-40 dBFS SNDR falls 2 and 5 dB below it. In the run of 2026-12-21 the records
there carried tones in the upper half of the band (at -40 dBFS the bins from
580 to 625 kHz held -62 dBFS of noise against -74 dBFS at -60 dBFS). At
0 dBFS the sine's peaks overload the quantizer (the DC sweep below overloads
past 0.95 FS), and SNDR falls to 45.9 dB with or without correction.

.. image:: img/model_long_amplitude.png

The plot is from ``signoff sim benches/model_long.toml model_long --corner tt``
on 2026-12-23, the real-number model with the block parameters of the tt
schematic. The dotted lines are the fitted lines of slope one.

Long spectrum
-------------

One run at -3 dBFS makes its first estimates in 2^22 clocks and then records
2^18 points. The tone sits near 100 kHz (bin 1311, 100.02 kHz), so that
harmonics 2 to 6 all fall in band. Each harmonic is given as the power in its
bins, with the noise expected under them beside it, so that a harmonic at the
noise can be told apart. THD sums the five harmonics less that noise. SFDR is
the tone's bin over the highest other bin in band. A second run has the
comparator offsets and the adder gains alone, with no element errors, finite
gain, settling or noise, and is read from its raw codes.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - DOUT, corrected
     - CODE, uncorrected
     - offsets alone
   * - SNDR (dB)
     - 63.14
     - 58.94
     - 63.71
   * - THD, harmonics 2 to 6 (dB)
     - -73.6
     - -73.5
     - -73.8
   * - SFDR (dB), all at the 5th harmonic (500.1 kHz)
     - 74.1
     - 74.1
     - 74.9
   * - 2nd harmonic, noise under it (dBc)
     - -99.1, -104.0
     - -89.6, -91.9
     - -116.0, -106.3
   * - 3rd harmonic (dBc)
     - -98.1, -98.3
     - -90.6, -91.7
     - -98.5, -98.2
   * - 4th harmonic (dBc)
     - -87.6, -94.5
     - -85.7, -90.3
     - -84.7, -94.8
   * - 5th harmonic (dBc)
     - -73.9, -90.3
     - -73.9, -88.4
     - -74.9, -89.6
   * - 6th harmonic (dBc)
     - -83.1, -86.9
     - -82.6, -85.6
     - -80.7, -87.1

The 5th harmonic sets both THD and SFDR, and it comes from the comparator
offsets. The offsets alone give it within 1 dB, and the correction, which
only removes element errors, leaves it where it was. With 1.2 mV RMS at the
comparator input and the adder's tap gain of 0.087, the offsets are about
0.09 LSB at the quantizer input. A threshold offset is a static error of the
quantizer, which the loop suppresses by its in-band gain but does not turn
into noise, so a sine sweeping the thresholds in a fixed order leaves
harmonics. The other harmonics stand less than 7 dB above their noise, except
the 4th of the offsets alone (10 dB), and the 3rd of DOUT and of the offsets
alone is at its noise. The specification sets no THD or SFDR
limit.

.. image:: img/model_long_spectrum.png

The plot is from the same tt run of 2026-12-23, the real-number model with the
block parameters of the tt schematic. The numbers mark harmonics 2 to 6.

DC transfer
-----------

The DC sweep has 41 inputs from -1 to +1 FS in steps of 0.05 FS, each its own
run of 2^22 + 1024 clocks followed by a record of 2^16 raw codes (CODE). The
mean is weighted by the sinc2 triangle over the whole record. Gain and offset
come from a least-squares line through the inputs where the loop does not
overload. We call the loop overloaded where the in-band noise of a DC record
rises more than 3 dB above its median over the inputs within ±0.5 FS. The
model's integrators have no limits, so the loop never runs away, but past that
point the quantizer has run out of levels and the shaped noise grows.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Value
   * - gain
     - 0.999998
   * - offset
     - +0.0007 % FS
   * - largest deviation from the line, -0.95 to +0.95 FS
     - +0.0009 % FS at +0.15 FS
   * - deviation at -1 and +1 FS, outside the fit
     - +0.0050 and -0.0053 % FS
   * - in-band noise, median within ±0.5 FS
     - -61.7 dBFS
   * - in-band noise at -1, -0.95, +0.95, +1 FS
     - -57.4, -60.5, -61.4, -58.1 dBFS
   * - loop overloads
     - beyond ±0.95 FS, so at ±1 FS only

The raw codes are linear to about 0.001 % FS. Neither the element errors nor
the comparator offsets move a DC mean in the model. The scrambler selects each
element equally often at every code, so the element errors average out, and
their mean was removed when they were drawn. The offsets enter ahead of the
quantizer and are shaped by the loop.

Calibration at DC inputs
~~~~~~~~~~~~~~~~~~~~~~~~

Each DC run also ends one calibration block, and its estimates are compared
with the injected errors.

.. list-table::
   :header-rows: 1

   * - DC input
     - What the block does
     - Estimate error after the block (% of an element, RMS)
   * - ±0.8 to ±1 FS
     - skipped (r(0) below 1.25 K), estimates kept at reset
     - 0.5, the whole error
   * - -0.75 to +0.75 FS
     - updated
     - 0.03 to 0.24
   * - +0.9 FS, a block of 2^24 clocks instead of 2^22
     - skipped
     - 0.5, the whole error

From 0.8 FS outward the quantizer overloads, so the loop no longer answers an
element error through ETF and a block's estimates come out smaller than the
errors. Such a block keeps the estimates it had (the failure notes give the
cause). At reset those are zero, so the plot and the table show the whole
0.5 % there. In the run of 2026-12-21, with the older rule that skipped only
below K/64, these blocks updated and left 0.30 to 0.49 %. The largest error of
an updated block is 0.24 %, at +0.3 FS.

.. image:: img/model_long_dc.png

The plot is from the same tt run of 2026-12-23, the real-number model with the
block parameters of the tt schematic. The red squares mark the skipped blocks,
drawn at the error that the kept estimates leave.

Calibration against block length
--------------------------------

A build of the model for each block length (BLOCK_LOG2 = 14 to 24) runs a sine
at -3 dBFS for about 2^23 clocks and never fewer than two blocks, so that
short blocks give many estimates. The calibration starts every block afresh,
so each committed estimate is a one-block estimate. The RMS over all of a run's
estimates is set beside the budget's estimate_error_rms, which holds only the
quantization noise. The SNDR is that of DOUT over the last 2^16 clocks of the
run, under one-block estimates.

.. list-table::
   :header-rows: 1

   * - Block (clocks)
     - Estimates
     - First block (%)
     - RMS over blocks (%)
     - Budget (%)
     - SNDR (dB)
   * - 2^14
     - 537
     - 0.778
     - 0.840
     - 0.797
     - 56.77
   * - 2^16
     - 129
     - 0.285
     - 0.412
     - 0.398
     - 61.77
   * - 2^18
     - 32
     - 0.190
     - 0.197
     - 0.199
     - 62.99
   * - 2^20
     - 8
     - 0.095
     - 0.094
     - 0.100
     - 63.24
   * - 2^22
     - 2
     - 0.051
     - 0.047
     - 0.050
     - 63.37
   * - 2^24
     - 2
     - 0.031
     - 0.036
     - 0.025
     - 63.51

The estimate error falls as one over the square root of the block length and
follows the budget within 7 % from 2^14 to 2^22. At 2^24 it is 0.036 % against
0.025 %, from only two estimates. The uncorrected SNDR at -3 dBFS is 59.4 dB,
so blocks of 2^14 clocks make the output worse than no correction. 2^16 is the
shortest block that meets 60 dB, and from 2^18 the SNDR is within 0.6 dB of
its value at 2^24.

.. image:: img/model_long_blocks.png

The plot is from the same tt run of 2026-12-23, the real-number model with the
block parameters of the tt schematic.

ss_cold
-------

The same bench at ss_cold (``signoff sim benches/model_long.toml model_long
--corner ss_cold`` on 2026-12-23, the real-number model with the block
parameters of the ss_cold schematic) took 660 s of CPU and gives the same
picture. Its main figures are set beside tt's below. The plots above are from
tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - SNDR at -3 dBFS, corrected and uncorrected (dB)
     - 63.75, 59.35
     - 63.61, 59.30
   * - peak SNDR, corrected (dB), at -1 dBFS
     - 64.51
     - 64.71
   * - dynamic range, corrected and uncorrected (dB)
     - 66.8, 61.9
     - 66.8, 61.9
   * - SNDR at 0 dBFS, corrected (dB)
     - 45.9
     - 45.7
   * - long record at -3 dBFS: SNDR, THD, SFDR (dB)
     - 63.14, -73.6, 74.1
     - 63.25, -74.2, 74.8
   * - 5th harmonic, all impairments and offsets alone (dBc)
     - -73.9, -74.9
     - -74.6, -75.3
   * - DC gain, offset (% FS)
     - 0.999998, +0.0007
     - 0.999998, +0.0007
   * - largest deviation from the line, -0.95 to +0.95 FS (% FS)
     - +0.0009 at +0.15 FS
     - +0.0010 at 0 FS
   * - loop overloads
     - beyond ±0.95 FS
     - beyond ±0.95 FS
   * - estimate error at DC within ±0.75 FS (%); blocks skipped
     - 0.03 to 0.24; ±0.8 FS and beyond
     - 0.02 to 0.20; ±0.8 FS and beyond
   * - +0.9 FS, blocks of 2^22 and 2^24
     - both skipped
     - both skipped
   * - estimate error, RMS over blocks, 2^16 and 2^22 (%)
     - 0.412, 0.0468
     - 0.414, 0.0548
   * - SNDR with one-block estimates, 2^14 and 2^16 (dB)
     - 56.77, 61.77
     - 56.98, 60.11

Open points
-----------

These results meet every limit that the specification sets on the model, and
they leave three points open.

- A DC input held beyond about 0.79 FS for a whole block gives no new
  estimates, because the block is skipped. Estimates made at mid-scale DC come
  out slightly too large (0.24 % RMS left at +0.3 FS).
- The comparator offsets give a 5th harmonic at -74 dBc at -3 dBFS, which sets
  SFDR at 74 dB and THD at -73.6 dB.
- The loop overloads past 0.95 FS, and a full-scale sine gives 45.9 dB.

Not run: tones other than 149.8 and 100.0 kHz, other seeds for the element
errors and offsets, and the corners ss_hot and ff_cold.
