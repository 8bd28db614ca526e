Device voltages
===============

The PDK's sg13_lv model file sets 1.6 V as the limit of each of VGS, VGD, VGB,
VDS, VDB and VSB. At 1.32 V of supply most devices are far from it, but the
bootstrapped input switches of int1 are not: their gate line sits at the input
plus 0.75 to 0.84 VDDA while the switch is on, which is 1.88 V at ff_cold with
+FS and more when the input goes beyond full scale.

The check
---------

The ``soa`` testbench runs the blocks as they are wired in the modulator (bias,
clock generator, int1, int2 and the quantizer) from a supply ramp, with a reset
released at 300 ns, for 24 clocks at a DC input. The thermometer lines drive the
DAC slices straight, so the loop closes without the scrambler. The scrambler
only permutes the elements, so every node sees the same voltages, and the run
needs no logic.

The bench flattens the netlist that signoff hands it, saves every node of every
MOS, and takes the largest of the six terminal-pair voltages of each device over
every time point. It prints the figure ``max_device_v`` over int1 and the
quantizer, names the worst device, pair and time, lists every device over
1.6 V, and prints the same figure for int2, the clock generator and the bias
block for information. It fails when a line of the netlist cannot be read, when
an instance names a subcircuit or model that it does not know, when a device's
node is missing from the record, or when the loop did not run (fewer clock
edges than clocks, or a gate line that never rose half of VDDA above its
input).

The project row ``device_voltage`` holds ``max_device_v`` at 1.6 V at ff_cold,
with inputs of -1, +1 and +1.5 FS. ff_cold has the highest supply of the
corners, and every swing and both gate lines are largest there.

One exemption
-------------

The devices whose gates sit on the boosted line (the sixteen input switches,
and MI and MH1 of each bootstrap) see the whole line against the grounded
substrate. While the channel is inverted from source to drain, the oxide sees
VGS and VGD only, and the channel-to-bulk depletion layer takes the rest, which
is the usual argument for a bootstrapped switch. So for these devices, and only
at the time points where both VGS and VGD exceed the threshold, VGB is left out
of ``max_device_v`` and printed apart as ``exempt_vgb_v``. The threshold is
measured by the bench at the corner it runs, on the two device shapes of the
line (2/0.13 um and 0.3/1 um) with the body 1.1 V below the source, at
50 nA W/L. At ff_cold it is 0.51 V.

Every other excess of these devices still counts: VGB while the channel is not
fully inverted (on the edges of the line), VGS, VGD, and both junctions. The
pytest cases of ``firsigma.soa`` show each of these flagged next to an exempt
one.

Why the boost stays
-------------------

A boost that keeps the line within 1.6 V of ground would leave at most 0.7 V of
gate drive at +FS (0.9 V of input), where the line is 1.75 V even at ss_cold
and 1.08 V of supply. The switch's threshold with its body 1 V below the
source is 0.61 V at ss_cold, so that switch would barely conduct at the top of
the input range, and not at all beyond it. The full boost is kept and the gate
to bulk voltage is exempt as described above.

The discharge cascode MC cannot be handled that way, because its drain junction
sees the line while MC is off, 1.88 V at ff_cold with +FS. An isolated p-well
(the PDK's isolbox) tied to MC's source, the node between MC and MD, with its
n-ring on VDDA, brought that junction within 1.6 V and int1's worst voltage to
1.54 V, with a 525 fF boost capacitor to give back the drive that the well's
capacitance took. The whole modulator at ss_cold then stopped with "timestep
too small" in the isolbox model's inner diode, so MC is back in the substrate
and the row stays open. A second version, with the well and its n-ring both
driven with MC's source, met the row and converted at four corner and input
pairs, but stopped the off-grid run at ss_cold in the isolbox's outer diode
(see the failure notes).

Results
-------

Schematic runs of ``signoff sim signoff/firsigma.toml soa --corner ff_cold
--at vin_fs=X`` on 2026-12-20. The first row is the bootstrap as it is in the
circuit, with MC in the substrate, run for 30 clocks. The other three are the
isolbox version with the 525 fF boost capacitor, which is not in the circuit.

.. list-table::
   :header-rows: 1

   * - Input
     - max_device_v (V)
     - Worst device and pair
     - exempt_vgb_v (V)
     - CPU time (min)
   * - +1 FS, MC in the substrate
     - 1.880
     - MC (p side), VDB
     - 1.880
     - 11.8
   * - +1 FS
     - 1.544
     - MT (p side), VGD, at the end of the supply ramp
     - 1.883
     - 9.0
   * - -1 FS
     - 1.544
     - MT (n side), VGD, at the end of the supply ramp
     - 1.883
     - 9.3
   * - +1.5 FS
     - 1.557
     - input switch of slice 0 (p side), VGB, on a rising edge of the line
     - 2.021
     - 9.6

The isolbox version met the row at every input, and the circuit as it is
misses it on MC's drain junction. The threshold measured at ff_cold is
0.511 V. int2 and the clock generator go past 1.6 V in the same runs (1.65 V
and 1.61 V at +1.5 FS); they are not in the row, and the failure notes give the
devices.
