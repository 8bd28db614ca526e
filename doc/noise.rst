Noise estimate of the first integrator
======================================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the modulator's input-referred noise is an estimate built from
small-signal runs of int1 with its clocks held. The difficulty is that a
switched-capacitor integrator treats each kind of noise differently, so the
noise bench refers each kind to the input by the path it really takes and adds
the parts in power.

Paths
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Noise it holds
     - How it is referred to the input
   * - kT/C
     - thermal noise of every switch and of the sampling network, both phases
     - 4kT/(Cs OSR), with Cs the eight unit caps of one side
   * - sampled OTA noise
     - thermal noise of OTA1 and its CMFB
     - its variance on the summing nodes at the end of phase 2 (clocks held in
       p2), with gain 1 to the input, divided by OSR
   * - in-band flicker
     - flicker noise of every device
     - input-referred density over the band, with each side's sampling caps
       replaced by their equivalent resistor 1/(Cs fs)
   * - in-band current
     - gate-tunnelling and junction current noise of every device, most of it
       on the summing nodes
     - as the flicker part

The integrator keeps Cs times the summing-node voltage at the end of phase 2,
so whatever voltage the OTA's wideband noise leaves there is sampled with gain
1 to the input and folds flat over half the clock rate. A current into a
summing node is integrated over the whole period, which is what a resistor of
1/(Cs fs) from the input gives (about 50 kohm a side at Cs = 1 pF). Running
the held-phase deck with real capacitors instead would refer such a current as
i/(2 pi f Cs), which rises as 1/f^2 towards the bottom of the sweep, and the
first version of the estimate read 1.5 to 2.5 times high for that reason. The
band is integrated from 1 kHz to 625 kHz.

ngspice reports every noise source of every device by name (for a PSP device
``idid`` for channel noise, ``flicker``, ``igs`` for gate current, and so on),
and the bench sorts them by kind and owner. Thermal noise of devices outside
OTA1 is left out of the .noise parts because kT/C already holds it.

Check against transients
------------------------

The referral is checked against clocked transients of int1 that do not use
its formulas. ``make noise-check`` runs the noise bench at tt for the deck
header, then runs int1 with its clocks running, its whole switched load on x1
and one seeded PWL source of known density, and reads x1 late in each phase
1. The steps of x1 divided by k1 = 0.5 are the input-referred sequence, and
its variance over OSR is its in-band power when it is white. The in-band
periodogram is printed beside it. For the same sources the bench works out
what the estimate gives, by the estimate's own paths from AC runs with the
clocks held in p2.

.. list-table::
   :header-rows: 1

   * - Source
     - Density
     - Shape in time
     - Estimate's path
   * - in series with OTA1's p-side input
     - 300 nV/sqrt(Hz)
     - PWL with a 0.25 ns step, on from 27 ns to 51 ns of each clock
     - sampled on the summing nodes at the end of p2
   * - current into the p-side summing node
     - 20 pA/sqrt(Hz)
     - one value held for each clock, changing 1 ns before the x1 sample
     - through the equivalent resistor 1/(Cs fs)

The OTA source is switched off for phase 1 because x1 also carries the
summing-node voltage at the sample, and OTA noise there adds a differenced
term to the steps. Its in-band share is small, but it makes the sequence far
from white: in a 20-clock trial with the source on throughout, the steps of
x1 over k1 had about ten times the power of the summing-node voltage at the
end of p2. With the source off in phase 1, each step holds what the summing
nodes kept when p2 opened. The p2 loop closes at about 200 MHz (a time
constant of 0.8 ns), so the 0.25 ns step reaches well past it. The current
is held for one clock so that each step of x1 holds one independent draw.

Each source runs as four records of 64 steps (seeds 11 to 14 for the OTA
source, 21 to 24 for the current), two runs at a time. Each record starts
from the settled voltages of the summing nodes, x1 and the CMFB node, so two
clocks are skipped. The variance of 256 white steps (252 degrees of freedom
after each record's mean) scatters by sqrt(2/252) = 8.9 % in power, and the
check fails outside three times that, 1 +- 0.267. A factor of 2 in power
either way falls well outside. It also fails when the lag-1 correlation of
the steps exceeds 3/sqrt(252), because the variance is then not the in-band
power. The periodogram has only eight bins in band, so it scatters by 35 %.

For the current source the bench also fits each step of x1 against the held
current that made it. The circuit adds no noise of its own in a transient,
so this transimpedance is found to a fraction of a percent, free of the
scatter of the draws.

Some of the estimate is not covered. kT/C has no part in the check, because
the switches are silent in a transient. Flicker noise has no source of its
own. Most of it is OTA1's, and the OTA source covers that path down to DC as
sampled noise, while the estimate takes flicker through the equivalent
resistors, which also gives it gain 1 at low frequency. OTA noise during
phase 1 is left out of the estimate and of the check alike.

Result at tt, 125 C, schematic, from ``make noise-check``. Two runs gave the
same figures and took 34.4 and 35.5 CPU minutes in all, the noise bench's own
run included, and about 20 minutes of wall time each:

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate (uVrms)
     - Transient, variance over OSR (uVrms)
     - Power ratio, 1 sigma
     - Periodogram (uVrms)
     - Lag-1 correlation
   * - OTA input
     - 1091.9
     - 1106.6
     - 1.027 +- 0.089
     - 1079.7
     - 0.065
   * - summing-node current
     - 778.0
     - 835.7
     - 1.154 +- 0.089
     - 886.6
     - 0.010

Both agree within the tolerance. The current's ratio is 1.7 sigma high, and
nearly all of that is the draws themselves: the four current seeds drew 1.134
times the nominal power. The fitted transimpedance is 49.47 kohm against the
49.27 kohm that the estimate's referral implies (0.4 % apart), which is 1.008
in power. The OTA seeds drew 0.997 times the nominal power. The check gives
no reason to change the estimate.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner, 125 C
     - kT/C
     - sampled OTA
     - flicker
     - current
     - total (uVrms)
   * - tt
     - 36.8
     - 32.0
     - 21.0
     - 2.8
     - 53.2
   * - ss_hot, ss_cold
     - 35.2
     - 32.4
     - 21.7
     - 2.8
     - 52.6
   * - ff_cold
     - 38.6
     - 32.6
     - 20.3
     - 3.1
     - 54.5

These are schematic estimates from ``signoff sim signoff/firsigma.toml noise``
at each corner. The runs made after the check gave the same figures.
