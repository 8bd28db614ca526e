Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and
the fix that went in. The figures are from schematic runs at the corner named.

int2: output common mode 55 mV low
----------------------------------
The switched-capacitor CMFB turns any mismatch between its bias copy and the
output branch straight into a common-mode error, and the copy devices sat at
other drain voltages and finger widths than the main ones. The copies are now
cascoded at the same drain voltages with identical fingers, and the whole top
source hangs under the CMFB node. A residual error is still open (see the
pending list).

int2: slow phase-2 settling at ss_cold
--------------------------------------
The Cs2 switches (about 4.5 kohm) put a pole-zero pair near the loop's
crossover. A wide transmission gate now shorts the bottom plates together in
phase 2, and the summing switches are 4 um wide.

int2: 42.5 dB of DC gain at ss_hot
----------------------------------
The PMOS cascode sat in triode because its bias was too low and the top
sources ran at high overdrive. Wider top and cascode devices, a retuned
cascode bias diode, 1 um NMOS cascodes and a 30 uA branch bring it to 49 dB.

int2: 19 ns step settling at ss_hot
-----------------------------------
The input pair was too small for the phase-2 load. An 80 um pair at a 140 uA
tail brings it to 14.7 ns for about 0.05 mW more.

Held-phase decks: inductor straight across Cint
-----------------------------------------------
A 1 GH inductor alone across Cint forces the OTA input to the output level
(0.6 V) at DC, far from the 0.25 V the PMOS pair wants. The inductor is now in
series with a source holding the settled Cint voltage.

Held-phase decks: CMFB node taken from the transient alone
----------------------------------------------------------
The output common mode moves by a few hundred times any change of the CMFB
node, so the value read from the transient put the held operating point 10 mV
away from the settled one. The decks now correct the held CMFB value by secant
steps until the held operating point reproduces the settled common mode, and
still fail when that common mode is more than 5 mV from VCM.

Loop-gain deck: probe inside the CMFB loop
------------------------------------------
With the probe at the integrator's outputs, the CMFB sense capacitors sat on
the OTA side of the break, so the common-mode loop was never opened and read
-31 dB. The OTA core and its CMFB are now placed apart in the deck, with the
probe between them.

clockgen: operating point at ss_cold
------------------------------------
The non-overlap latch has two stable states, and the DC solution failed at
ss_cold. Benches that start from an operating point give it a nodeset.

clockgen: early-phase lead over corners
---------------------------------------
With gate delays alone the lead of p1e over p1 spread by more than two times
over corners. An RC delay line read by matched inverters narrows it, but at
ss_cold the inverter on the slow ramp has little overdrive at 1.08 V, so the
lead is 0.55 ns there against 0.30 ns at ff_cold.

int1: output common mode 54 mV off
----------------------------------
The sink reference had 2 um fingers and the sinks 5 um ones, so the sinks ran
23 % high. Mirrors now use equal finger widths.

int1: bias feed imbalance from channel-length modulation
--------------------------------------------------------
The sink-reference feed had 0.8 V across it while the top sources saw 0.3 V,
which left 26 uA per side of imbalance. The feed and the NMOS reference are
cascoded, and the PMOS cascode bias no longer derives from the sink bias, so
the bias cannot settle with zero current.

int1: common-mode error at ff_cold with half the sink steered
-------------------------------------------------------------
With only half of each sink under the CMFB the error was 8 mV at ff_cold. The
CMFB now drives the whole sink.

int1: settling at ss_hot
------------------------
A 400 uA tail gave 19.1 ns to 0.1 % at ss_hot. The tail went to 480 uA and
each output branch to 120 uA (17.9 ns), which is why OTA1 takes 0.9 mW.

int1: bootstrap bottom plate below ground
-----------------------------------------
At the start of phase 1 the boost capacitor's bottom plate floated while its
top plate shared charge with the gate line, and it dipped 0.35 to 0.46 V below
ground, putting up to 1.79 V across two devices. A weak kick-start switch from
the input to the bottom plate, on p1, now holds it. At its first size it let
the top plate run ahead of the line (1.66 V), so it was cut to 0.6 um.

int1: bootstrap discharge order
-------------------------------
The gate-line PMOS was still conducting during the final discharge. Its gate
now switches on a delayed phase and the last discharge step waits longer, so
the PMOS opens first.

Quantizer: top plates drifting and comparator memory
----------------------------------------------------
The StrongARM reset while the adder top plates were floating, because the
strobe fell after p2e, and the top-plate common mode fell from 0.3 V to
0.08 V. The latch is now also held in reset while p2e is high, so its reset
kick lands on clamped plates.

Quantizer: thresholds that remember the last decision
-----------------------------------------------------
The SR latch's input gates coupled the held state back into the regenerating
nodes. Inverters now sit between those nodes and a NAND SR latch.

Quantizer: kickback moving the thresholds by 11 mV
--------------------------------------------------
Each comparator's differential kickback of about 25 mV landed on its threshold
caps and, through the shared ladder taps, on the other comparators, and the
top plates jumped 250 mV at every strobe. A resistor-loaded preamplifier in
front of each StrongARM removed both.

Quantizer: 4.5 mV offset sigma with the StrongARM alone
-------------------------------------------------------
With its gates at 0.3 V the PMOS pair runs near 0.5 V of overdrive, so its
gain hardly divides the latch's own offset. The preamplifier's gain of about 6
brings the sigma to 1.07 mV at the comparator input (30 samples at tt).

Whole modulator: a run longer than its time-out
-----------------------------------------------
The first transistor-level runs of 200 clocks took close to an hour of CPU,
mostly in PSP model evaluation of about 960 transistors, and hit the default
30 minute time-out. The quantizer's input switches are now shared by its eight
adder slices (536 to 304 transistors), the clock generator went from 124 to 66
transistors, and mod_dc steps at most 2 ns between edges and allows 100
minutes. A 12-clock run at tt went from 228 s to 108 s of CPU.

Quantizer: shared bottom plates widening the outer thresholds
-------------------------------------------------------------
With the u, x1 and x2 plates shared, the regeneration of the seven other
comparators (about 150 mV on their preamplifier outputs) reached the deciding
slice through the preamplifier's gate-drain capacitance and the shared plates,
and moved the outer thresholds by 2 to 3 mV. Two 9.4 fF capacitors cross-coupled
across each preamplifier cancel that capacitance.

int2: CMFB reference copied only the sinks
------------------------------------------
The top sources carry the small difference between the sink and input-pair
currents, but the CMFB reference came from a copy of the sinks alone, so a 1 to
2 % copy error became 5 % in the top current and 5 mV of common-mode error.
The reference is now a scaled copy of the whole fold node, input pair included.

int2 and int1: charge injection into the CMFB node
--------------------------------------------------
The refresh switches on the CMFB node leave their channel charge there when
their phase ends, which moved int2's output common mode by 11 mV and int1's by
several mV. Half-size dummy switches on the opposite phase take it back.

PDK PMOS drive on wide fingers
------------------------------
In the PDK model, PMOS current per micron falls steeply beyond about 15 um a
finger, so a copy with other finger widths is off by up to 9 %. Bias copies in
int2 now use 10 um fingers and clockgen at most 8 um.

int1: common mode +6 mV at ff_cold
----------------------------------
The sink reference copied one top source, while each sink also carries half of
the tail at another drain voltage. A replica of half the tail, with its own
input-pair finger, now feeds the reference, and the error is below 0.8 mV at
every corner.

int1: in-band noise rising like 1/f^2 below 10 kHz
--------------------------------------------------
Gate-tunnelling and off-state current noise of the summing-node switches is
integrated on Cint. The switches were made as narrow as settling allows and the
top sources longer, which took the estimate from 152 to 139 uVrms. The limit
of 100 is still missed (see the pending list).

Offset bench: timestep too small on the drive node
--------------------------------------------------
A few mismatch samples stopped with "timestep too small" on the u drive node.
The bench now runs with gear integration at reltol 1e-4, as the PDK notes
suggest, and gives its drives 200 fF of source capacitance; all 120 samples of
the four corners then ran.

Settle bench: no operating point at ss_cold
-------------------------------------------
The clock generator's loop made the DC solution at full supply fail at
ss_cold. The bench now ramps the supply, references and input from zero, as
mod_dc does, and measures after start-up.

Whole modulator: locked at code -4 at the slow corners
------------------------------------------------------
In the CI run, mod_dc at ss_hot and ss_cold with an input of -0.5 FS left
start-up with x2 at its negative rail and the code stuck at -4. A short rerun
with int1's inner nodes saved shows the input and reference plates switching
as they should and OTA1 balanced, yet x1 does not move, so int1 stops
integrating. The same corners convert 0 and +0.5 FS, and tt converts all three
inputs. A later run at ss_cold with every select, thermometer and bottom-plate
line saved found the cause in the scrambler's path, not in int1 (see the next
entry). The row is on the pending list.

Scrambler path: output events lost in d_cosim
---------------------------------------------
In the run above the thermometer fell from six ones to none at 326.2 ns, its
eight lines crossing the bridge threshold within 0.2 ns of each other. The
scrambler's outputs went from 10111101 to 00110000 and then never changed,
although a butterfly cannot map no ones to two. The thermometer-to-select path
is combinational, so d_cosim saw eight input events inside its 2 ns delay and
lost some of the output events. The DAC then delivered -2 LSB, equal to the
input, so u - d was zero, x1 froze and x2 ran into its rail. A small deck that
replayed the same waveforms into the same library lost nothing, so the loss
depends on the whole run.

The fix registers the thermometer code in the scrambler on a logic clock that
follows the decision, so the outputs change once a clock from one clock event.
That needs the decision well before p1 ends, so the strobe moves into the
middle of p1, and each DAC slice gets a latch that is transparent in p1 and
holds its select bit through p2, so that the whole 5 ns logic path fits. The
logic bench passes with the registered code (no failures, no unknown outputs
after reset, and a new count of select glitches, 58295 for the combinational
path). The transistor side is not in the circuit yet, because no whole run of
it has finished (see the next two entries), so mod_function stays pending.

Early strobe: timestep too small near the strobe
------------------------------------------------
Every whole run with the strobe taken from an RC line on CLK's rising edge
(nine runs at tt, ss_hot, ss_cold and ff_cold) stopped with "timestep too
small" at 0.62 to 3.66 us, each within 2 ns before the strobe. The loop
converted correctly until then, with the right count of selected elements in
every phase 2 that was checked. The first line also slowed CLK's falling edge
with a time constant longer than half a clock, so it never settled and the
strobe fell in the middle of p2. A PMOS that snapped the line once its
inverter tripped made the runs stop earlier, and gear integration did not
help. The same deck with a sharp strobe edge at the same time ran past the
failure point, so the slow line read by an inverter was the cause. A strobe
from a chain of loaded minimum inverters and a NOR gate with CLK, whose edges
are all sharp, ran 21 clocks at tt without stopping, but was not run whole.

Early strobe: a run about twice as long
---------------------------------------
With the strobe, the logic clock and the select edges in the middle of p1,
each clock has two more clusters of timepoints. Over the first 16 clocks at
ss_cold the RC-strobe circuit took 287 s of CPU against 221 s before the
change (5115 accepted and 2180 rejected timepoints against 4598 and 1865), and
the gate-chain strobe took 500 s for 21 clocks at tt. Sixteen whole runs at
that rate would not fit CI's time on 8 cores, so the strobe's edges and the
run's step control need work before the fix can go in. A static select latch
also needs a nodeset in the held-phase decks, whose operating point otherwise
finds it metastable (0.62 V at tt) with both reference switches of a slice
half on.

int1: OTA1 bias moving with the corner
--------------------------------------
The top sources (L 0.8 um) copied a reference diode of L 0.4 um, and both
cascode biases came from weak diodes. At ss_cold the top sources carried
110 uA, the tail 443 uA, and the fold nodes sat only 50 mV above the sinks'
Vdsat, which gave 50.4 dB of DC gain. Every PMOS source is now a whole number
of the diode's own 9.3/0.8 um finger. Each cascode bias is a cascode finger
run as a diode at a fraction of its density, stacked on a source replica with
twice the fingers it needs. The fold nodes then sit 60 to 75 mV above the
sinks' Vdsat at every corner. The sinks went to 2 um and the NMOS cascodes to
1.2 um at the same currents, and the gain at ss_cold rose to 52.9 dB.

int1: 55 dB of OTA1 gain at ss_cold not reached
-----------------------------------------------
The kit's sg13_lv NMOS keeps a gds/Id of about 0.35 /V at L 2 um and 0.26 /V
at L 4 um (10 uA, Vds 0.3 V, ss_cold), and the cascodes' gm/gds stays near 28
at L 1.2 um. The sinks alone then load each fold node with about 120 uS, and
the pair adds 55 uS. OTA core runs at ss_cold with an ideal common-mode loop
gave 52.9 dB for 2 um sinks and 1.2 um cascodes (the design), 53.7 dB with
3 um sinks, and 54.7 to 55.0 dB only with 2 um cascodes of 8 to 14 um fingers,
whose gate capacitance puts the fold pole near the loop's crossover. The
stretch row stays unmet at 52.9 dB.

int1 settle bench: final value taken on the clock edge
------------------------------------------------------
The phase ended where p2 had fallen to 90 %, when x1 already moved by 0.25 to
0.44 mV against a 0.30 mV band, so the figure was the window length. At the
99 % point it still was: the clock generator's driver lifts p2 by about 15 mV
just before it pulls it down, and x1 takes 0.3 mV from that moment. The phase
now ends where p2 first leaves 1 % of the supply after the middle of the
phase, which is the 99 % point of a clean edge, and the bench prints the
window length beside the figure.

int1: 0.73 pF output load slowing the settling
----------------------------------------------
The load caps on x1 were added to meet a noise budget whose OTA line read
about three times high, because it referred OTA1's noise through the whole
phase-2 network. With the noise estimate referred by path they are not
needed, and without them int1 settles in 16 ns at ss_hot.

int1: bootstrap over the 1.6 V device limit
-------------------------------------------
The first run of the ``soa`` testbench at ff_cold with +1 FS found the
discharge cascode MC at 1.88 V from drain to bulk, because its drain sits on the
boosted line while it is off and its bulk is the substrate. An isolated p-well
tied to its source brought the worst voltage of int1 to 1.54 V (see the next
two entries for what it cost at first). The same run showed the gate line 1.87 V above the substrate on the
input switches, MI and MH1. A boost low enough to avoid that leaves the switches
about 0.7 V of gate drive at +FS against a threshold of 0.61 V at ss_cold, so
the boost stays, and the check leaves out their gate to bulk voltage only while
the channel is inverted (see Device voltages, One exemption).

int1: gate drive lost to MC's isolated well
-------------------------------------------
With MC's well on its source, the node between MC and MD charges from the line
at the start of each phase 1 to a higher level than before and into the well's
own capacitance. At +FS the line came out 7 mV lower at ss_cold and 13 mV lower
at ff_cold, and the bottom plate's error at the end of phase 1 grew by 0.07 mV
at ss_cold. A boost capacitor of 525 fF instead of 500 fF gave the drive back
(0.854 V at ss_cold against 0.850 V, 0.985 V at ff_cold against 0.982 V).

Whole modulator: timestep too small in the isolated well's diode
----------------------------------------------------------------
With MC in the isolated well, mod_dc at ss_cold with 0 FS stopped at 1.38 us
with "timestep too small", and ngspice named the inner diode of the PDK's
isolbox model (p-well to n-ring) as the trouble. The soa runs at ff_cold and the
short drive decks had been too short to meet it, so MC went back to the
substrate for a while.

A run of that circuit to 1.6 us with the bootstrap's nodes saved stopped at
1.378 us, late in phase 1 and 2.8 ns after the CLK fall that strobes the
comparators. The bootstrap's own nodes were steady there: the line at 1.467 V,
and ``mid``, the well, at 0.715 V and creeping up by MC's subthreshold current,
0.36 V below the n-ring. No junction was forward biased. In phase 1 both MC and
MD are off, so the well floated, held only by its capacitances (the largest of
them to the n-ring on VDDA, which moves with the comparators' supply current)
and by sub-nanoampere paths, and ngspice failed to converge on the isolbox
diode there. The same netlist with the current OTA1 ran past 1.8 us, so the failure
depends on the step history and a short run does not show it.

The well was then driven in both phases: a small PMOS, MP, and MD form an
inverter on ``late``, so ``mid`` sits at VDDA through phase 1 and at ground
through phase 2. With the n-ring still on VDDA, ``switch_ron`` at ss_cold then
failed, because the operating point with phase 2 held (the well at ground,
1.08 V below its n-ring) did not converge, gmin and source stepping included.
The same deck converged with the n-ring tied to the well and with the isolbox
left out, and the isolbox alone converges at -40 C with 1.08 V across it, so
the trouble comes with the rest of the circuit around that reverse-biased diode.
The n-ring was then tied to the well, so that diode was never biased. With both
changes mod_dc at ss_cold with 0 FS converted to the end (0.006 % FS, schematic,
24.7 minutes of one thread), and ``switch_ron`` (10.85 time constants) and
``int1_settle`` (16.9 ns) at ss_cold read as before.

Whole modulator: the driven well stops the off-grid run at ss_cold
------------------------------------------------------------------
The driven-well bootstrap met the device_voltage row (1.558, 1.558 and
1.598 V at ff_cold with -1, +1 and +1.5 FS) and converted whole at ss_cold
with 0 FS, at ss_hot with +0.5 FS and at ff_cold with -0.5 and +0.5 FS. The
layout drew MC in the kit's isolbox, and int1's own configuration passed. In
the clean-clone CI run of that change, mod_dc at ss_cold with -0.4375 FS then
stopped at 1.83 us with "timestep too small", and ngspice named the isolbox
model's outer diode (deep n-well to substrate). That diode sits between
``mid`` and ground, so it is at zero bias through every phase 2 and any dip of
``mid`` below ground forward biases it. MC is back in the substrate and the
row is pending again. A well whose n-ring never comes down to ground (for
example on a node that stays above VDDA/2) would keep both of the isolbox's
diodes reverse biased, but it has not been tried.

int2 and clockgen: over 1.6 V in the running loop
-------------------------------------------------
The ``soa`` runs at ff_cold print int2 and the clock generator beside the
checked blocks. With +1.5 FS the loop is overloaded, and a phase 2 kicks the
top plate of Cs2 about 0.33 V below ground, so the summing switch XSSP sees
1.65 V from gate to drain, and int2's CMFB refresh plate reaches 1.65 V, putting
as much across XSOPN and XSVPN. The CMFB plate reached 1.62 V at +1 FS as well in
a run of 30 clocks, though not within the 24 clocks of the testbench. In every
run the series PMOS of both NOR gates in the clock generator sees 1.61 V from
gate to bulk within 2 ns of a CLK edge. Neither block is in the
``device_voltage`` row, and neither is fixed yet.

Crossed corners: int1_settle over 20 ns at every crossing
---------------------------------------------------------
At the eight crossed corners ``int1_settle`` gives 22.0 to 22.8 ns, at
ff_hot_low as well as at the slow crossings. The testbench takes its final
value where phase 2 has fallen to 90 %, after the switches have begun to
inject charge, so the figure follows the phase-2 window. The fix is in the
testbench (the final value before the edge), and the crossed runs are to be
repeated with ``make crossed`` once it is in.

Noise estimate: currents and OTA noise referred through the wrong path
----------------------------------------------------------------------
The held-phase noise deck drove the input through the sampling caps as
continuous-time capacitors, so a current on a summing node was referred to
the input as i/(2 pi f Cs), which rises as 1/f^2 towards the bottom of the
sweep, where the switched-capacitor circuit refers it as i/(Cs fs). OTA1's
noise went through (Cs + Cint + Cp)/Cs, and the 4kT/(C OSR) term already held
the phase-2 switch noise that the .noise counted again. The estimate read 1.5
to 2.5 times high. It now sorts ngspice's noise sources by kind and refers
each by its own path, as the noise document describes, and a clocked
transient with seeded sources checks the referral.

Noise check: 640-clock transients that did not finish
-----------------------------------------------------
The first ``make noise-check`` ran each source as one record of 640 clocks
with a 0.25 ns PWL step throughout. Every PWL point is a breakpoint, so int1
took about 1260 timepoints a clock at about 6 ms each, and neither run
finished in an hour. The held current also started at its first random value
in the operating point, where the summing node has no DC path, so a 20-clock
trial began with x1 at -0.6 V differential. The check now runs four records
of 64 steps per source, two at a time, from the settled voltages. The OTA
source is on only from the end of p1 to just after p2 opens, the current is
held for one clock and starts at zero, and the variance of the white steps
replaces the periodogram as the main figure. One run takes about 35 CPU
minutes.

Registered scrambler path: whole runs converge, at half as much CPU again
-------------------------------------------------------------------------
The fix was built a second time and run whole on the schematic, but it is not
in the circuit. The strobe stayed on CLK's sharp falling edge, and three RC
stages (29 kohm and 150 fF each) delayed both edges of the phase requests, so
p1 ended 10.0 ns after the strobe at tt, 14.2 ns at ss_cold and 7.7 ns at
ff_cold while p2 kept its 21.4 to 22.9 ns. The scrambler registered the
thermometer on a logic clock 2.5 ns after the strobe, each DAC slice held its
select bit in a pass-gate latch that was transparent in p1, and RST_N held the
summing nodes at VCMI and shorted each integrator's outputs. Whole mod_dc runs
(160 clocks) at ss_cold and ff_cold with -0.5 FS and at tt with -0.4375 FS
converted within 0.102 % FS, with no select edge after p1 fell and the right
count of selected elements at every check, and the ff_cold run that stops at
2.0 us in the present circuit ran to the end. Both reset-recovery runs (2 mV
in series with OTA1's input, and RST_N released before CLK starts) started up
in 0.67 and 0.82 us.

It stays out because of its cost. Over 40 clocks the circuit took 15.5 to
17.0 s of CPU a clock against 10.3 to 10.5 s for the present one, run at the
same time on the same machine. The three delay stages, the later select edges
and the slice latches each add a cluster of timepoints. CI runs fourteen
whole-modulator conversions in two waves on 8 cores and took 81 to 96
minutes with the present circuit, so by estimate the fix would take it to 105
to 120 minutes, past the 100 that leave a margin. One long RC stage (107 kohm) cost only 12.2 s a clock
but stopped mod_dc at ss_cold with "timestep too small" at 0.258 us, while its
slow node crossed the inverter's threshold, as the early-strobe lines did
before. A delay that runs whole at no cost, or a cheaper step control, has to
come first.

Registered scrambler path: where the extra time goes
----------------------------------------------------
Runs of 40 clocks at tt with -0.4375 FS, made side by side on 2026-12-20 from
the same decks with ``rusage``, took 400 s for the present circuit (12785
accepted and 4919 rejected timepoints, 63663 iterations) and 582 s for the
registered path (16025, 6896 and 86142). The cost of an iteration rose only
8 %, from 5.4 to 5.9 ms, so the extra time is extra timepoints. A histogram of
the accepted points over the clock shows where they are. The present circuit
has two clusters, about 134 points at CLK's rising edge and 171 at its falling
edge, where the strobe, the decisions and the phase edges fall together. The
registered path moves the phase edges 9 ns later, and their clusters shrink to
about 110 and 100 points, but CLK's own edges keep clusters of about 33 and
55 points, the three RC stages add about 60 and the select edges about 30.

Three changes were tried on the registered path over the same 40 clocks.
Gear integration made the present circuit slower (557 s, 17824 accepted
points). An iteration limit of 40 a timepoint gave exactly the same counts,
so the rejected points come from the truncation estimate, not from Newton
failures. Taking the strobe and the logic clock from a NAND of CLK and the
delayed CLK, so that the comparators reset in the delayed phase-2-to-phase-1
cluster instead of at CLK's rising edge, left the counts unchanged (15933 and
6838). A strobe that leads the end of p1 by the decision and the 5 ns logic
path always puts the strobe, the select edges and the phase edges in separate
clusters, so the fix needs a cheaper step control or a cheaper timepoint, not
a different delay.

The same branch, merged with the drawn int1, passes drc and lvs with the 38
new devices (328 in all), but int1_ac on its extraction fails at tt, ss_cold
and ff_cold: the 30 open-loop clocks before the held point leave the output
common mode 6.4 to 9.5 mV from VCM in phase 1 against the bench's 5 mV. The cause is
not traced.

Scrambler path: the loop locked at ff_cold after a late start
--------------------------------------------------------------
With CLK starting and RST_N released 50 ns after a 100 ns supply ramp, stiff
references and a 0.2 ns step limit, the whole loop at ff_cold with 0 FS locked
from its third conversion. Every code read +4, SEL held three elements while
the thermometer held eight, x1 sat at its rail, and 158 of 160 phase-2 checks
found the selected count unequal to the thermometer count (run of 2026-12-21
on the schematic). The thermometer-to-select path was still combinational
through d_cosim, so the eight lines rising within its delay lost output
events, and an edge once lost stays lost until the select word changes again,
which an all-ones code never does. mod_dc did not compare the two counts, and
whether an event is lost depends on the run's time steps, so the CI runs at
ff_cold happened to convert.

The same start with the 2 ns step limit of the other runs locked the same
way (52 of 54 checks, until it stopped at 2.85 us with "timestep too small"),
so the late start in mod_dc keeps that limit. With the 0.2 ns limit the whole
run took over 3100 s of CPU, about half as much again as the others. mod_dc now fails any phase 2 after start-up whose selected count
differs from the thermometer count, or in which SEL moves, and the late start
runs beside the other inputs at ff_cold. The fix registers the thermometer code and steps
the LFSR on the falling edge of the logic clock, so SEL changes once a clock
from a single input event of d_cosim. The logic clock is CLK delayed by a
chain of six long-channel inverters, and the same chain delays both edges of
the phase requests, so phase 1 ends that much later after the strobe while p2
keeps its length. The chain tracks the comparators over the corners, because
both are gates. In 14-clock runs of the schematic at +0.3 FS the logic clock
fell 1.4 ns (ff_cold) to 3.2 ns (ss_hot) after the strobe, against decisions
within 0.5 and 1.1 ns of it, and p1 ended 3.6 to 7.0 ns after it. Over six of those
clocks the circuit took 391 accepted timepoints a clock at ss_cold against 343
before the change, and 410 against 352 at ff_cold. No select latch was added
to the DAC slices, because SEL now changes only once a clock and the bench
checks that it never moves in p2.

Whole modulator: a looser step control stops at the clock generator
-------------------------------------------------------------------
With XSPICE devices in the deck ngspice runs at trtol 1, and ``set xtrtol``
raises it again. Whole mod_dc runs with a raised xtrtol stopped on "timestep
too small" with no node named, always 27.1 to 27.9 ns into a clock, about
2.5 ns after CLK falls. A rerun with the clock generator's nodes saved shows
the slow-rise line ``sb`` at 0.70 V and still rising at the last accepted
point (ss_cold), with its inverter's output ``s`` half way down. This is the
hazard of the early-strobe lines again, here in the delay that ends p1. An
iteration limit of 100 and a minimum breakpoint spacing of 1 ps gave exactly
the same counts and the same stop, so the cut comes from the truncation
estimate, not from Newton failures or breakpoints.

Of the settings tried, only a damped trapezoidal rule (xtrtol 3, ``xmu=0.3``
and a 1 ns step limit) ran whole at tt and ss_cold with +0.5 FS and matched the
codes, but it stopped in the same place at ss_cold with -0.4375 FS (1.23 us)
and -0.5 FS (0.48 us), so no setting holds and mod_dc stays at trtol 1. The
runs below are schematic decks written by the bench, changed only in their
options (build/steps on the steps branch, 2026-12-20, with up to three runs at
a time on a loaded machine). The last CI run, at trtol 1 and a 2 ns limit, gave
0.078 % FS at tt and 0.060 % FS at ss_cold with +0.5 FS, at 10 to 12 s of CPU a
clock.

===================  =======  =======  =======  ===========  ============
Options              Corner   Input    Reached  CPU a clock  Error (% FS)
===================  =======  =======  =======  ===========  ============
xtrtol 3             ss_cold  +0.5     3.33 us  6.4 s        stopped
xtrtol 7             ss_cold  +0.5     3.88 us  4.7 s        stopped
xtrtol 7, 1 ns       tt       +0.5     0.43 us  6.4 s        stopped
xtrtol 7, 1 ns       tt       -0.4375  3.53 us  5.3 s        stopped
xtrtol 7, 1 ns       ss_cold  +0.5     8.00 us  4.6 s        -0.679
xtrtol 3, 1 ns       ss_cold  +0.5     0.53 us  8.5 s        stopped
xtrtol 3, 1 ns       tt       +0.5     8.00 us  8.2 s        0.078
xtrtol 3, 1 ns, xmu  tt       +0.5     8.00 us  7.7 s        0.078
xtrtol 3, 1 ns, xmu  ss_cold  +0.5     8.00 us  8.1 s        0.060
xtrtol 3, 1 ns, xmu  ss_cold  -0.4375  1.23 us  8.2 s        stopped
xtrtol 3, 1 ns, xmu  ss_cold  -0.5     0.48 us  8.5 s        stopped
xtrtol 3, 1 ns, xmu  tt       -0.4375  3.00 us  7.5 s        no window
===================  =======  =======  =======  ===========  ============

Note that xtrtol 7 moves the mean code by 0.74 % FS where it runs to the end,
so a cheaper step control has to be checked for its codes as well as for
whether it finishes. The node was read in one run only, but every stop fell at
the same point of the clock, so the fix most likely belongs in the clock
generator: a delay whose lines have sharp edges, as the early-strobe entries
found. The last three rows come from runs set to stop after 60 clocks,
too short for the bench's window.

int1 layout: wire loads refused by LVS
--------------------------------------
LVS refuses the kit's ``cparasitic`` in a schematic as an ideal element that
cannot be drawn. The estimated wire loads stay in ``analog/int1.sp``, because
the models configuration still simulates int1's schematic, and ``make layout``
writes ``build/layout/int1_lvs.sp`` without them for int1's own configuration,
whose runs take the drawn wiring from the extraction instead.

int1 layout: first DRC
----------------------
The first drawing broke two rules. The Metal1 pad on a 0.3 um finger's stripe
was under the 0.09 um2 minimum area, so the pad now reaches 0.36 um down the
stripe. The TopMetal1 tab of a cap that is not a unit left a narrow notch
against the plate, so the tab now takes its height from the PCell's own
TopMetal1 plate.

int1 extracted: output common mode off by 70 mV
-----------------------------------------------
In the first extraction every net had a plain Metal3 track, and the int1_ac
settling transient at tt put the output common mode 70.2 mV from VCM in
phase 2, against 5 mV allowed. The CMFB node ran beside clock tracks, with
46 fF from p1b and 24 fF from the boosted gate line boostp against about
3.4 pF on the node, and the summing nodes had 231 fF between them. Grounded
shields around the CMFB, summing, top-plate and output tracks brought the
error to -7.3 mV. The rest came from the CMFB's refresh-cap nodes, which had
up to 17 fF from DAC bottom plates. With those nodes and vbn shielded as well,
the error was -0.42 mV in phase 2 and 0.23 mV in phase 1 at tt.

int1 extracted: loop crossover near half the schematic's
--------------------------------------------------------
With every MIM unit on its own strap between shields 0.4 um away, sump
carried 0.50 pF of wiring and x1p 0.39 pF, and the differential crossover in
phase 2 fell from 176 MHz (schematic) to 93 MHz at tt. The units of a MIM
column now share one strap per net, the shields are 0.8 um from the guarded
nets, the output cascodes, the CMFB switches and the input pair sit next to
each other, and Cint's output straps are shielded from each other. That took
sump to 0.24 pF and x1p to 0.23 pF. The crossover is still lower than the
schematic's (see the layout document), which int1's settling has not yet been
checked against.

int1 extracted: DAC step twice the schematic's
----------------------------------------------
With the input switches in their DAC slices, each boosted gate line ran
across all eight slices and carried about 250 fF of wiring, against 20 fF
estimated and a 500 fF boost cap. The input switches then sampled the input
only partly in phase 1, and int1_settle at ss_cold (extracted int1, run from a
configuration that differs from ``signoff/firsigma.toml`` only by int1's
layout key) showed a DAC step of 0.56 to 0.62 V at x1 where the schematic
gives 0.29 to 0.30 V. The input switches now stand beside their bootstrap,
which brings each line to about 120 fF, a third of it to the input itself.
The same run then gave 0.50 and 0.53 V, so the fix is partial and the cause
is not fully traced. The step is what a bottom plate gives when it keeps part
of its last reference through phase 1, which points at the input switches'
gate drive at ss_cold (the boost cap was sized against about 170 fF of line).
The cause was found later in the bootstraps' delay nodes (see below).

int1 extracted: held operating point walked apart
-------------------------------------------------
The loop-gain testbench settles int1 for 30 clocks with no DAC feedback before
it holds the clocks. On the extracted layout the p and n sides differ by a few
femtofarads, so x1 walked apart by 0.40 V at ss_hot over those clocks, and the
loop measured there read 34.6 dB of OTA1 gain. The held point now gives both
Cint voltages their mean, where the modulator's loop keeps x1, and the same
corner reads 48.8 dB.

int1 extracted: bootstrap delay nodes in the channel
----------------------------------------------------
The DAC step on the extracted int1 (-503 and +527 mV at ss_cold against -294
and +297 mV on the schematic) came from the bootstraps. Each bootstrap times
its boost with two slow inverters, MD1 and MD2 driving early, and MD3 and MD4
driving late, which were sized for the few femtofarads of gate they drive. In
the drawing early, late and h climbed about 30 um to lanes at the top of the
channel and carried 25 to 33 fF each, part of it to p1b, to each other and to
the boosted line, which swing against them. At ss_cold early then crossed
mid-supply 1.3 ns after p1b fell, against 0.3 ns in the schematic, and late
fell 0.6 ns after that. MH3 held MG off until then, and MG opened while MD
still held the line down, so both paths conducted together and emptied much of
the boost cap. The line reached only
vin + 0.58 V instead of vin + 0.91 V, the input switches hardly conducted, and
the bottom plates kept most of their last reference plus the kick from p1 (one
plate sat at 1.18 V with vin at 0.6 V). The summing nodes settled at 60 mV
rather than near vcmi, because the sampled common mode was wrong as well.

The DAC itself was not the cause. The extraction holds the right caps, and
the top plates see at most 1.4 fF from any clock. The bottom-plate tracks do
couple strongly (about 100 fF to a neighbouring bottom plate, or to p1 or
p1b), but they are driven at both ends of the charge transfer. With the
extracted capacitors on early and late taken out of a copy of the netlist
(106 fF over both bootstraps) and nothing else changed, int1_settle at ss_cold
gave -294 and +302 mV.

Nets whose span clears every shield now take lanes in the shield band, next to
the supply tracks, so their straps are short. This cut early, late and h to 17
to 23 fF and each boosted line from 116 and 131 fF to 60 and 64 fF, and
int1_settle at ss_cold gave -298.2 and +298.0 mV. Filling the band first
repacked the lanes above it and slowed the settling to 19.56 ns, and MD1 and
MD4 at 1 um instead of 0.3 um (tried in a copy of the netlist) moved that by
only 0.03 ns. The nets above the shields now keep their lanes, and only then do
the nets that clear the shields move down, and the extracted int1 gives -294.7
and +302.9 mV and settles in 18.32 ns at ss_cold, against 16.9 ns on the
schematic. The delay nodes still carry about four times
their gate load, and at ss_cold the boosted lines come down about 2 ns into
phase 2, after the reference switches have closed.

int1 extracted: clocks beside OTA1's bias nodes after the reset switches
------------------------------------------------------------------------
Six reset devices in the row moved every device after them, and the channel
packs its unshielded nets by span, so most lanes got new neighbours. On the
new extraction p1 and p1b ran beside the sink reference (19 and 24 fF) and p1b
beside the NMOS cascode bias (23 fF), where the old drawing had 18 fF from p1
to that bias. int1_ac stopped at tt because the settled output common mode in
phase 1 was 8.8 mV from VCM, against its 5 mV. The sink reference and both
cascode biases now run between shields like the CMFB's nodes. Phase 1 then
settles 2.1 to 3.4 mV from VCM over the four corners, against 1.1 mV at most
before the reset devices. The same error remained with the fold nodes, the top
sources' drains and the tail shielded as well, so it does not come from a
clock next to the OTA, and its cause is not traced. The shielded nets' own
capacitance to ground rose by 1 to 14 fF (x1 by 13 and 14 fF). Moving the
output short between the output cascodes took only 4 fF off x1p and settled
0.2 ns slower at ss_cold (19.22 against 19.02 ns), so it stays with the other
reset devices.

Calibration: biased estimates from a block parked near full scale
-----------------------------------------------------------------
With a DC input between 0.8 and 0.95 FS (either sign) for a whole block, the
energy check passed, since the loop still moves between two or three codes,
but the estimates kept 60 to 100 % of the element errors (0.30 to 0.49 % RMS
left of 0.5 %, model at tt and ss_cold, ``make model-long``). A block four
times longer left the same error at 0.9 FS, so it was a bias, not noise.

The cause is quantizer overload. Near full scale the quantizer input often
lies beyond the outermost threshold, so an element error does not reach the
code through ETF in the next two clocks. The loop holds it in the quantization
error for longer and hands it back at later lags (out to six or seven clocks
at 0.9 FS, where ETF gives -2 and +1 at lags one and two). The solve assumes
ETF, so it returns a scaled-down copy of the errors. These runs were made on
2026-12-23 with one 2^22-clock block of the model at tt and ss_cold, the
unchanged dac_cal and model_long's element errors, offsets and noise seeds.
The slope of the estimates against the injected errors is about 1.0 up to
0.75 FS and 0.33, 0.22 and 0.03 at 0.8, 0.9 and 0.95 FS. The same loop written
in C with two extra quantizer levels on each side brought the slope at 0.8 to
0.95 FS back to 0.84 to 1.03. The other candidates were ruled out on the same
records. The XOR structure of the cross-correlation holds at 0.9 FS to within
1.4 % of r(0), a full 8 x 8 solve in floating point leaves the same 0.39 %,
the RTL agrees with a floating-point replay within 0.003 %, and no estimate
reaches the clamp.

A block's r(0) follows the DC input closely and is the same at tt and ss_cold
within 0.1 %. It is 3.37 K at mid-scale, 1.41 K at 0.75 FS, 1.26 K at 0.78 FS,
1.20 K at 0.79 FS and 0.61 K at 0.9 FS. A sine has 2.50 K at -3 dBFS and
1.66 K at 0 dBFS. The skip rule therefore moved from r(0) below K/64 to r(0)
below 1.25 K, which costs only a constant. In the same study a block now keeps
its old estimates from 0.79 FS outward, and the largest error left by an
updated DC block is 0.12 % at 0.78 FS. The margin of the full-scale sine over
the threshold is a factor of 1.32. Two other rules were tried and dropped.
Gating the sums on end codes kept no clocks at 0.9 FS and hurt 0.75 FS, and
fitting the response over more lags was far too noisy (0.9 to 4.8 % at
0.9 FS).

Mid-scale DC inputs still over-estimate (slope 1.34 at 0 FS, 0.15 to 0.17 %
left). No skip rule removes that, and it was not traced further.

Whole modulator: a looser charge floor, and where its runs stopped
------------------------------------------------------------------
The registered select path took the clean-clone CI run past its 120 minutes:
fifteen whole mod_dc runs, each about 20 % dearer than before. ``.option
chgtol=1e-13`` (ten times the default) halved the Newton iterations of 30
clocks at tt, 29057 against 54932, and the CPU from 597 to 311 s. The runs here
are schematic decks that mod_dc wrote in the CI runs of 2026-12-21 and
2026-12-22, changed only in their options, step limit and length, and run up to
eight at a time (2026-12-22).

Alone, or with gear, a damped trapezoidal rule (xmu 0.4 or 0.3), pivrel 0.5 or
1 Tohm from every node to ground beside it, that charge floor stopped runs with
"timestep too small ... cause unrecorded": at ss_cold, ff_cold, tt and the late
start within 1.5 us, and, with the NOR swap below, in three of the nine runs
that a CI run had started (ss_cold at -0.5 and +0.5 FS and tt at +0.5 FS, at
2.6 to 5.6 us). In the eight stops whose node voltages were read, the last
accepted step was 0.26 to 0.85 ns long and ended as a clock-generator line
began to switch, mostly the stretch node ``sb`` crossing its inverter; from
there no step down to 2.5e-21 s converged, with 1313 Newton iterations at the
last point. Settings that act only at that point gave the same stop at the same
time: an iteration limit of 40, a minimum breakpoint spacing of 1 ps to 0.1 ns,
a smaller delmin, pivot tolerances, and a bridge input limit of 2 V a Newton
iteration in place of XSPICE's 0.1 V. Changes that move the run before it (the
NOR inputs swapped, the bridge inputs read against a rail 1 V below ground, an
ideal stretch resistor, a snap pmos on ``sb``, a stretch of twelve long-channel
inverters) moved the stop or passed it in short runs, and the NOR swap still
stopped three whole runs of nine in CI, so none of them is kept. The cause
inside the solver was not found.

With a 0.25 ns step limit beside the charge floor, five 1.5 us decks ran to
their end, among them three that had stopped (ss_cold at 0.181 us, ff_cold with
xmu 0.4 at 0.178 us, ff_cold with the ideal resistor at 0.278 us), and 30
clocks at tt took 359 s of CPU against 597 s at the default control. A CI run
with chgtol 1e-13 and a 0.2 ns limit then stopped its tt run at -0.5 FS at
6.175 us, after accepted steps of 28 to 39 ps, 0.32 ns after CLK fell: the same
point of the clock as the tt stop at +0.5 FS above (5.575 us). A rerun of that
deck with every node saved stopped at the same time, with the strobe rising and
all eight comparators' evaluate nodes (``enb``) falling at 13 V/ns and their
tails rising: a second place, at the strobe rather than at the stretch, and not
reached by a longer step. The step limit was therefore no cure, and mod_dc went
back to the default control with the 2 ns limit, whose runs converted every
locked input in the CI run of 2026-12-21. A looser step control once moved the
mean code by 0.74 % FS (xtrtol 7, above), so a setting has to be judged on the
codes of whole runs as well as on whether they finish.

A milder floor, ``.option chgtol=3e-14``, cut the Newton iterations of 30
clocks at tt from 54932 to 41017 (2e-14: 46258), but in a ``signoff run
--only spec`` of all fifteen whole runs with it (schematic, 2026-12-22, on a
clone with that one line added to mod_dc's deck) eleven stopped on "timestep
too small ... cause unrecorded", from 0.28 us (ff_cold, 0 FS) to 7.93 us (tt,
-0.5 FS); the four that ran converted (tt +0.5 FS 0.072, tt -0.4375 FS 0.066,
ss_hot +0.5 FS 0.054, ff_cold -0.5 FS 0.102 % FS, no select errors). A profile
of mod_dc's deck with chgtol 1e-13 (``perf``, 0.5 us at tt) put 49 % of the CPU
in PSP103's evaluation, 8 % in its Jacobian and right-hand-side loading and
16 % in the maths library's pow, log and exp, so the cost follows transistor
count times Newton iterations; of about 377 accepted timepoints a
clock at the default control, some 20 fall outside the edges of CLK, the
strobe and the two phase changes.

The stretch is now built from gates, and the charge floor holds. A 1 aF
capacitor from every node to ground (``.options cshunt=1e-18``) took the
ff_cold run at 0 FS past its stop at 0.278 us with chgtol 3e-14, but a CI run
with both (commit eee5bde, 2026-12-22, stopped by hand) still lost six of its
first twelve whole runs: ff_cold at -0.5 FS at 1.678 us, ss_cold at -0.5, 0 and
+0.5 FS at 0.530, 3.130 and 5.980 us, and ss_hot at 0 and +0.5 FS at 0.431 and
3.581 us. Each stop lay 2.8 to 5.6 ns after CLK fell, about where ``sb``
crosses its inverter at that corner (taken from the clock generator's timing,
not read from those runs). Ideal resistors in place of the stretch's rppd
alone, or of the two phase-release rppd alone, each took the ss_hot stop past
in 0.6 us decks, so these short decks could not name the part. The RC stretch
(29 kohm and 100 fF) was then replaced by six more long-channel inverters and a
NOR of the delayed CLK with their output, so that ``sb`` falls with the delayed
CLK and rises, with a sharp edge, once the six gates have passed its fall.
Every one of the fifteen whole runs then ran to its end with chgtol 3e-14 and
the 1 aF capacitors, in the CI runs of commits cf365cf and bfcc7e5
(2026-12-22). The gate stretch follows the gates' speed over the corners, as
the logic's clock-to-select delay does, where the RC did not. In the second run
SEL led p2 by 1.09 ns (ff_cold) to 2.07 ns (ss_hot), and phase 2 lasted
20.8 ns at ss_hot. A deck of the clock generator alone with lumped phase loads
gives phase 2 at ss_hot 0.8 ns shorter than with the RC stretch, and at ff_cold
the same length.

In the first of those runs the NOR took the last slow gate's output on the
PMOS next to ``sb``. The falling ``sb`` coupled through that PMOS into the weak
gate's output and pulled it 0.5 V below ground, so the clock generator's
largest terminal voltage at ff_cold rose from 1.669 to 1.825 V (soa). The slow
line now drives the PMOS at the rail, and the second run read 1.669 V again.

Over 30 clocks at tt (0.5 FS, the RC stretch, run alone beside other work on
2026-12-22) the Newton iterations were:

.. list-table::
   :header-rows: 1

   * - setting
     - iterations
     - CPU
   * - default control
     - 56384
     - 250 s
   * - 1 aF on every node
     - 56363
     - 214 s
   * - 1 aF and chgtol 3e-14
     - 42758
     - 161 s
   * - 1 aF and chgtol 1e-13
     - stopped at 1.325 us, at the strobe
     - 105 s
   * - 1 aF and xtrtol 7
     - 26178
     - 100 s

mod_dc uses chgtol 3e-14 with the 1 aF capacitors, and 154 clocks in place of
160, which still leaves the window its 128 codes for a start-up of up to
0.94 us. xtrtol 7 is not used, because it once moved the mean code by
0.74 % FS, and chgtol 1e-13 is not, because it still stops at the strobe.


Late start: the scrambler never seeded
--------------------------------------
In the clean-clone CI run of fcc3d87 the late start at ff_cold (0 FS, CLK
starting and RST_N released together 50 ns after the ramp) passed with the
scrambler stuck. SEL held the thermometer code in fixed order, 0x0F at code
4, from 0.18 us to the end, so select_lead_ns read its whole 25 ns window.
Every phase-2 check passed, because the count still matched, and 0 FS
decodes exactly with any fixed selection.

Cause: the scrambler's flops reset on a falling edge of the logic clock or
of RST_N. In the Verilator model behind d_cosim they start at zero, RST_N is
low from t = 0 and so has no falling edge, and the logic clock first falls
about 25 ns after RST_N has risen. The reset branch never ran, and an
x^31 + x^28 LFSR at zero stays at zero. While the LFSR still stepped on the
rising edge, that edge came during reset; registering the select path on the
falling edge lost it. The integrators' reset devices do not decide it: in a
verification run with int1's and int2's rst_n tied high inside the top
level, the same 30-clock run at ff_cold stayed at 0x0F as well. An earlier
30-clock copy here without those devices did scramble; its difference was
not traced. The early release of ``make reset-recovery`` has no logic-clock
fall during reset either, so its first runs had the same cause; SEL was not
examined in them.

The testbench missed it because mod_dc checked only each phase 2's count
and SEL's timing. It now prints select_words, the number of distinct select
words at the commonest inner code, read in the middle of each phase 2 after
start-up, and row ``mod_late_start_scrambled`` needs two at least. Run by
``signoff sim`` at ff_cold on 2026-12-23 on the old logic (schematic), the
late start gave 1 word in 144 conversions at code 4, and the default
start-up, whose logic clock falls during reset, gave 55 in 140.

Fix: the scrambler steps a zero LFSR on from its seed, so the first fall
after such a start gives the state that a reset gives, and on silicon an
upset cannot stop the scrambling. The select path is unchanged. The logic
bench now starts the scrambler with every flop at zero and no reset edge,
and checks 64 clocks against the reference; the old logic mismatched 60 of
them and showed one word (fault ``scrambler_zero_lock``). With the fix, the
same ``signoff sim`` run of the late start at ff_cold gave 56 words in 144
conversions at code 4, no phase-2 count error and no SEL edge in p2, SEL
1.094 ns before p2, 0.000 % FS and start-up in 0.62 us, and the clean-clone
CI run of 8a64b42 gave the same. ``make flow`` gave 0.327 ns of setup slack,
0.090 ns of hold slack and 4.473 ns from decision to select, and CI the same.
The early release, run again with the fix at ss_cold and ff_cold, gave 26
and 27 words, with the same error, start-up and states at release as its
first runs.
