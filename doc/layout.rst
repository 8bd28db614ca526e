int1 layout
===========

int1 is drawn by a script, ``layout/int1.py``, from the kit's PCells. The
script reads ``analog/int1.sp``, flattens it with the same code that the
loop-gain testbench uses (``python/firsigma/netlist.py``), and takes every
connection from there, so the layout and the schematic cannot drift apart.
Placement is the script's own and is computed from coordinates. ``make layout``
writes ``build/layout/int1.gds`` (GDS is never committed), and
``layout/plot.py`` draws the picture below from it.

.. image:: img/int1_layout.png
   :alt: int1 layout, transistor row at the bottom, Metal3 channel, MIM array on top

Floorplan
---------

The block is one row of transistors under a channel of horizontal Metal3
tracks, with the MIM caps above the channel. The row holds, from left to
right:

#. the p-side bootstrap with the eight p-side input switches, the same for
   the n side, and the eight DAC slices (reference switches and drivers)
#. the top-plate switches (MT1 to MT4) and the reset switches (RI1 to RS2)
#. OTA1's input pair and the sink reference's pair copies (MB8, MB9)
#. the output cascodes (M5 to M8)
#. the CMFB switches
#. the fold sinks (M3, M4) with the vbn family, and the ib family

The input switches stand beside their bootstrap rather than in their slices,
so that each boosted gate line is short. The unit array sits over the
top-plate switches, the input pair and the output cascodes, so that the
summing, top-plate and output nodes stay short. Each
bootstrap cap sits over its bootstrap, and the CMFB caps follow the array over
the CMFB switches.

Within a section the devices are grouped by type and bulk. A group stands on
its own tap strip (p+ for NMOS, n+ in the group's n-well for PMOS), which is
tied to the bulk net at both ends. Every NMOS bulk is vssa, the only net that
taps the substrate. The PMOS wells are vdda, except the input pair (tail), the
sink reference's pair copies (rtail) and the bootstrap switches MT and MG (the
boosted top node of their own bootstrap).

.. list-table:: Use of the layers
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - PCell source and drain stripes, tap strips, gate contacts
   * - Metal2
     - a source bus under each device and a drain bus over it, and one
       vertical strap each for source, drain and gate up to the channel
   * - Metal3
     - one track for each net in the channel, packed by span; vdda and vssa
       are 2 um wide
   * - Metal4
     - straps from the MIM caps down to the channel, grounded shields and
       their ties to vssa
   * - Metal5, TopMetal1
     - MIM bottom and top plates

A source strap leaves from the left end of its bus and a drain strap from the
middle of its bus, so no strap of a device runs beside one of another net of
the same device for the height of the channel. The gates of a device are
joined by a poly bar over the active area, with one contact at its left end.

Matching
--------

The sixteen DAC units (eight a side) and Cint, drawn as sixteen units of the
same 9.075 um cap a side, are one 7 x 7 array inside a ring of dummies. The
centre unit is a dummy too. Units are dealt to the four groups (DAC p, DAC n,
Cint p, Cint n) in mirror pairs about the centre, nearest pairs first, so
that each group's centroid is exactly the centre of the array. The schematic
lists Cint as the same sixteen units, so that LVS compares like with like and
k1 is a ratio of units. Every dummy has both plates on vssa.

The input pair is drawn in two-finger units, twelve a side, in ABBA order. The
mirror families stand side by side with every PCell in the same orientation:
the ib family (M9, M10, MB0, MB1, MB3, MB7, M0, MB12) in one group, and the
fold sinks with the vbn family (M3, M4, MB2, MB5, MB10) in another. The
cascodes M5 and M6, and M7 and M8, stand in pairs next to each other.

Shielding
---------

A first extraction showed that the wiring, not the devices, set the CMFB's
accuracy and the loop's speed (see the failure notes). We therefore run the
sensitive nets on their own tracks between grounded Metal3 shields, at 0.8 um
from each shield, at the bottom of the channel. Each shield is tied down to the
vssa track on Metal4 about every 50 um. The shielded nets are:

- sump, sumn, topp, topn, x1p and x1n (summing, top-plate and output nodes)
- cmfb, vbn and the four floating nodes of the CMFB's refresh caps
- OTA1's sink reference (nref) and its two cascode biases (vbcn, vbcp)

In the MIM array each net has one strap per column, and every top-plate strap
and every strap of Cint's output plates (x1p, x1n) runs between two grounded
Metal4 straps.

The shields take up the bottom 25 um of the channel, but only where the
shielded nets run (from x = 637 to 1262 um). A net whose track stays clear of
every shield by 0.6 um takes a lane in that band instead of one above it, so
its straps are short. Most local nets of the bootstraps and the DAC slices sit
there, among them the boosted lines and the bootstraps' delay nodes (early,
late and h). Those nodes are driven by inverters sized for a few femtofarads,
and with the longer straps above the shields they made the boost late at
ss_cold (see the failure notes).

Ports
-----

Every port of ``int1`` is labelled on its Metal3 track at the left end of the
track (pin box on 30/2, text on 30/25).

.. list-table::
   :header-rows: 1

   * - Ports
     - Use in int1
   * - vinp, vinn
     - input, through the bootstrapped switches
   * - vrefp, vrefn
     - DAC references
   * - vcm, vcmi
     - output common-mode target of the CMFB, top-plate reset level
   * - x1p, x1n
     - integrator outputs
   * - sel7 to sel0
     - DAC element selects
   * - p1, p1b, p1e, p2, p2b
     - clock phases
   * - rst_n
     - reset, active low
   * - p1eb, p2e, p2eb
     - no device in int1; each is a short labelled track
   * - ib
     - OTA1 bias current
   * - vdda, vssa
     - supplies; vssa is the only net that taps the substrate

Checks and figures
------------------

``signoff run signoff/int1.toml`` runs DRC (the kit's KLayout deck), LVS
(Magic and netgen), the extraction with capacitance only, and the int1_ac
testbench on the extracted netlist at the four corners. While drawing,
``signoff extract signoff/int1.toml int1`` writes ``build/extracted/int1.spice``
in seconds.

The block is 1288 x 167 um, 0.216 mm2 (int1.area_um2 in the run below).

The run below is the ``signoff run signoff/int1.toml`` step of the
clean-clone CI run of 2026-12-23 (commit fcc3d87), on the layout as described
here (shield band and reset switches included), with the loop-gain testbench
holding both Cint voltages at their mean (see below).

.. list-table:: int1_ac at tt, schematic and extracted layout
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Phase margin, differential, phase 2 (deg)
     - 74.27
     - 75.80
   * - Phase margin, common mode, phase 2 (deg)
     - 83.00
     - 82.39
   * - Crossover, differential, phase 2 (MHz)
     - 163.4
     - 126.1
   * - OTA1 gain in place (dB)
     - 51.99
     - 51.97
   * - Phase margin, differential, phase 1 (deg)
     - 72.24
     - 73.71

The schematic column is the tt run of ``signoff/firsigma.toml`` in the same CI
run, the schematic with its estimated wire loads, and the extracted column is
the tt run of the run above.

.. list-table:: int1_ac on the extracted layout, every corner
   :header-rows: 1

   * - Corner
     - PM diff. (deg)
     - PM CM (deg)
     - Crossover diff. (MHz)
     - PM diff., phase 1 (deg)
     - OTA1 gain (dB)
   * - tt
     - 75.80
     - 82.39
     - 126.1
     - 73.71
     - 51.97
   * - ss_hot
     - 76.43
     - 82.44
     - 101.9
     - 73.75
     - 49.11
   * - ss_cold
     - 78.88
     - 83.03
     - 146.8
     - 72.93
     - 52.86
   * - ff_cold
     - 74.27
     - 83.53
     - 149.7
     - 71.03
     - 53.69

The nets above the shields are packed first, as they were before the band was
used, and only then do the nets that clear every shield move down into it, so
the OTA's nets keep their lanes and neighbours. The output common-mode error
that the testbench prints stays within 1.5 mV in phase 2 and 2.1 to 3.4 mV in
phase 1 over the corners. It was within 1.1 mV in both phases before the
reset switches were drawn, and the failure notes say what was found.
A first version that filled the band first repacked the lanes above it, put
the OTA's tail node beside p2 (41 fF), and the phase-1 error grew to -4.7 mV
against the testbench's 5 mV.

The extracted loop is slower than the schematic's, mostly because of the
wiring on the summing nodes (0.24 pF each) and on x1 (0.23 pF), which lower the
feedback factor and load the output.

The testbench settles the integrator for 30 clocks with no DAC feedback before
it holds the clocks. On the extracted layout the small differences between the
p and n wiring (for example 133 against 145 fF from sump and sumn to ground)
walk x1 apart over those clocks, by -0.05 V at tt and -0.40 V at ss_hot, where
the schematic stays at 0. A loop measured at that output read 34.6 dB of OTA1
gain at ss_hot. The held operating point now puts both Cint voltages at their
mean, which is where the modulator's loop keeps x1, and the same corner reads
48.8 dB.

Settling in the modulator's testbench
-------------------------------------

int1_settle belongs to the modulator's configuration, which still simulates
the schematic. We ran it at ss_cold on the extracted int1 from a configuration
in ``build/`` that differs from ``signoff/firsigma.toml`` only by int1's
``layout``, ``schematic`` and ``parasitics`` keys (``signoff sim
build/xstep/firsigma_drawn.toml int1_settle --corner ss_cold``), and on the
schematic with ``signoff/firsigma.toml``. The first two extracted columns are
from earlier drawings (before the shield band was used for other nets, and
before the reset switches), and the last is the layout as it is now, run on
2026-12-23.

.. list-table:: int1_settle at ss_cold
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, first
     - Extracted, before reset
     - Extracted, now
   * - x1 step down / up (mV)
     - -295.3 / 297.1
     - -503.4 / 526.7
     - -294.7 / 302.9
     - -301.2 / 296.5
   * - Settling to 0.1 % (ns)
     - 17.00
     - 18.47
     - 18.32
     - 19.02

The step agrees with the schematic's within about 2 %, and the settling time
meets its 20 ns with 1.0 ns to spare. The reset devices themselves leave the
schematic's settling where it was (16.92 ns without them), so the 0.7 ns that
the drawing lost with them comes from its wiring: x1 carries 13 to 14 fF more
to ground, since its tracks now reach the output short beside the top-plate
switches. The first layout, with the extracted capacitors of the bootstraps'
delay nodes taken out of a copy of its netlist, settled in 18.9 ns, so the
rest of the difference from the schematic is the wiring on the summing nodes
and x1 (see above).

Limits of this first cut
------------------------

- The block is long and flat (about 8 to 1), because every transistor is in
  one row. A second row would halve the length.
- Only capacitance is extracted, so the resistance of the long tracks
  (including the 2 um supply tracks) is not simulated.
- The shields add capacitance to ground on the nets they protect. On sump this
  lowers the feedback factor, which is why the extracted loop is slower than
  the schematic's.
