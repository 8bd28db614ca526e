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

``make noise-check`` runs int1 with its clocks running and one seeded PWL
noise source of known density, once in series with OTA1's p-side input
(300 nV/sqrt(Hz), standing for OTA thermal noise) and once as a current into
the p-side summing node (20 pA/sqrt(Hz)). The steps of x1 late in each phase 1,
divided by k1 = 0.5, are the input-referred sequence, and its in-band power
comes from the periodogram of 640 clocks. The estimate is worked out for the
same source by the same paths, from AC runs with the clocks held.
For these sources the estimate gives 1092 uVrms (the OTA source, all of it in
the sampled part) and 778 uVrms (the summing-node current, all of it in band)
at tt. Each transient of 640 clocks ran for more than an hour without
finishing, so no transient figure is recorded yet and the check is open.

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

These are schematic estimates from ``signoff sim signoff/firsigma.toml noise``.
