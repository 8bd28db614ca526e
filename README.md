# firsigma

firsigma is a second-order, nine-level switched-capacitor delta-sigma modulator
on IHP SG13G2, built as the telemetry converter of a power-management chip. It
samples at 20 MS/s with an oversampling ratio of 16, so its band is 625 kHz,
and converts a differential input of ±0.6 V full scale from a bench
reference. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C.
Its feedback DAC has eight cap_cmim unit elements driven through a scrambler,
and a calibration block estimates each element's error in the background by
correlation and removes it from the output, so that plain MIM unit capacitors
still give a clean in-band floor. The scrambler runs in the transistor loop
through d_cosim. The calibration (`rtl/dac_cal.sv`) is proven on a
real-number model of the loop (`model/`) whose parameters come from transistor
runs of the blocks at the same corner, and goes through the kit's OpenROAD
flow.

```
 VINP/VINN --> bootstrapped switches --> int1 (8+8 unit caps, OTA1) --> int2 (OTA2) --+
     |                                      ^                                          |
     +--> u -------------------------------|---------------------> quantizer: 8 passive adders
                                            |                      (u, x1, x2, threshold), preamp
                                            |                      + StrongARM + SR latch, rppd ladder
                                            |                                  | T[7:0]
                              DAC drivers <-+- SEL[7:0] <- scrambler (SystemVerilog, d_cosim) <-+
                                                                |
                              dac_cal: Walsh-domain correlators, block solve, correction -> CODE, DOUT
```

The loop is x1(n+1) = x1(n) + 0.5 (u(n) - d(n)), x2(n+1) = x2(n) + 2 x1(n)
and y(n) = u(n) + 4 x1(n) + x2(n), which gives NTF = (1 - z^-1)^2 and a
signal transfer of one. Both integrators delay and integrate in phase 2.

## Results

Every transistor figure below is from the schematic with estimated wire
loads, simulated in ngspice with the PDK's models, except the row marked
extracted, which comes from int1's drawn layout in its own configuration. The
SNDR rows come from the real-number model with the block parameters of the
same corner's schematic. Unless a row says otherwise, the figures come from
the clean-clone CI run of `signoff run` on 2026-12-23 (the run named "CI run"
below). The datasheet (`doc/datasheet.rst`) gives the full tables.

| figure | limit | result (worst corner, margin) | source, run |
|---|---|---|---|
| sinc2 mean error of 128 codes, -0.5, 0, +0.5 FS | 0.5 % FS | 0.084 / 0.000 / 0.084 at tt, worst 0.108 at ff_cold -0.5 and +0.5 FS (0.39 margin); every corner converted every input | schematic, mod_dc, CI run |
| the same at 0 FS after a late start (CLK and RST_N 50 ns after a 100 ns ramp), ff_cold | 0.5 % FS | 0.000 (0.5 margin); 0 of 144 phase-2 checks failed and no SEL edge in p2, start-up 0.62 us | schematic, mod_dc, CI run |
| distinct select words at the commonest inner code in that late start, ff_cold | 2 at least | 56 in 144 conversions at code 4 | schematic, mod_dc, CI run |
| phase-2 checks with a selected count other than the thermometer's, and SEL edges in p2, the twelve runs of -0.5, 0 and +0.5 FS | 0, 0 | 0, 0; SEL settles 1.09 ns (ff_cold) to 2.07 ns (ss_hot) before p2; 8 to 55 select words at the commonest inner code (8 of 8 possible for one or seven elements) | schematic, mod_dc, CI run |
| the same at -0.4375 FS, off the DAC levels, tt and ss_cold (held there for CI time) | 0.5 % FS | 0.066 at tt (0.434 margin), 0.054 at ss_cold; the model decodes -1.75 codes exactly, so model_diff is the same | schematic, mod_dc, CI run |
| transistors against the model, sinc2 mean of 128 codes, the same inputs | 0.5 % FS | worst 0.108 at ff_cold -0.5 and +0.5 FS; the model decodes every input exactly, so each difference is the transistor error | schematic and model, mod_dc, CI run |
| start-up (integrators' CM within 30 mV) | 2 us | 0.72 us at ss_hot and ss_cold (1.28 us margin), 0.67 us at tt and ff_cold | schematic, mod_dc, CI run |
| analog power at 1.2 V, tt | 3.2 mW | 1.62 mW (1.58 mW margin) | schematic, mod_dc, CI run |
| int1 phase margin, differential / CM, phase 2 | 60 deg | 72.2 (ff_cold) / 83.0 (tt) deg | schematic, int1_ac, CI run |
| int1 phase margin, differential, phase 2, extracted | 60 deg | 74.3 deg at ff_cold (14.3 margin), 75.8 to 78.9 elsewhere | extracted layout, int1_ac in `signoff/int1.toml`, CI run |
| int1 phase margin, differential / CM, phase 1 | 60 deg | 68.3 (ss_cold) / 93.4 (ff_cold) deg | schematic, int1_ac, CI run |
| OTA1 DC gain in place (stretch, ss_cold) | 55 dB | 52.9 dB at ss_cold (49.1 to 53.7 over corners), missed | schematic, int1_ac, CI run |
| int2 phase margin, differential / CM, phase 2 | 60 deg | 77.7 (ff_cold) / 91.8 (ff_cold) deg | schematic, int2_ac, CI run |
| int2 phase margin, differential / CM, phase 1 | 60 deg | 70.9 (ss_cold) / 82.4 (ss_cold) deg | schematic, int2_ac, CI run |
| int1 settling to 0.1 % of a full DAC step | 20 ns | 17.0 ns at ss_cold (3.0 ns margin), 15.9 ns at ss_hot | schematic, int1_settle, CI run |
| comparator offset sigma at its input, 30 samples at tt | 5 mV (1.2 mV target) | 1.14 mV (3.86 mV margin, 0.06 mV inside the target) | schematic, comp_offset, CI run |
| input-referred in-band noise at 125 C, an estimate | 100 uVrms | 54.4 uVrms at ff_cold (45.6 uV margin), 52.5 to 53.1 elsewhere | schematic estimate, noise, CI run |
| SNDR at -3 dBFS, 0.5 % RMS element errors, after 2^22 clocks of correction | 60 dB (62 stretch) | 63.33 dB at ff_cold (3.33 margin), 63.61 to 63.75 elsewhere; 59.1 to 59.4 dB before correction | model, model_sndr, CI run |
| residual error of the unit-element estimate after 2^22 clocks | reported | 0.032 to 0.051 % RMS of an element over the corners | model, model_sndr, CI run |
| largest MOS terminal voltage in int1 and the quantizer, ff_cold | 1.6 V | 2.017 V at ff_cold, MC's drain to bulk in the bootstrap (missed); -1, +1, +1.5 FS give 1.878, 1.878, 2.017 V | schematic, soa, CI run |
| slowest mid-rail switch, time constants in its time | 7 | 10.85 at ss_cold (3.85 margin) | schematic, switch_ron, CI run |
| scrambler and calibration logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL around the model in Icarus, logic_tb, CI run |
| dac_cal routed: violations, setup slack (slow), hold slack (fast), decision to select (slow) | 0, 0, 0, 5 ns | 0, 0.33 ns, 0.090 ns, 4.47 ns; 12,721 cells, core 0.380 mm2 | OpenROAD flow, flow, CI run |

The CI run is `bash .ci/run` on a clean clone of commit 8a64b42 on 2026-12-23,
with an empty HOME, started at 07:26 on 8 cores. It ended in 3544 s of wall
time with 22405 s of CPU, with SIGNOFF OPEN for `signoff/firsigma.toml` (its
one failure, device_voltage, is on the pending list) and SIGNOFF PASS for
`signoff/int1.toml`. The fifteen whole-modulator runs of 154 clocks run at
three times ngspice's default charge floor, with 1 aF from every node to
ground, which together save about a quarter of the Newton iterations. CI's
120 minutes are met on this machine, and the aim of 30 minutes is not.

## Running it

The PDK must be at `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts at
`$FLOW_HOME`, and ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD and
`signoff` must be on the path. On a fresh machine, one command
converts a DC input of half full scale at the typical corner on transistors
and prints the decoded error, start-up time and power:

    make dc VIN_FS=0.5

and one command runs the tests: the pytest cases of the measurement code and
`signoff run` on both configurations (`signoff/firsigma.toml` for the whole
modulator and `signoff/int1.toml` for the first integrator on its own),
followed by the pending list:

    make test

int1 is drawn by `layout/int1.py` (`make layout`), 0.216 mm2, DRC clean and
LVS matched; `doc/layout.rst` describes it. The "layout run" above is the
`signoff run signoff/int1.toml` step of the CI run. The whole modulator still
simulates int1's schematic. With the extracted int1 the loop misses the DC
rows at ss_cold (pending list). On the extracted int1 the settling testbench
at ss_cold gives the schematic's DAC step (-301.2 and +296.5 mV against -295.3
and +297.1 mV) and settles in 19.02 ns against 17.00 ns on the schematic (runs
of 2026-12-23 outside CI, `doc/layout.rst`; see
the pending list for what else keeps the schematic there).

Longer runs sit outside CI:

| target | what it runs | results |
|---|---|---|
| `make crossed` | each block's short testbench at the crossed corners of process, supply, temperature and passives | `doc/crossed_corners.rst` |
| `make noise-check` | int1 with seeded noise sources against the noise estimate's referral (about 35 CPU minutes, two ngspice runs at a time) | `doc/noise.rst` |
| `make mismatch` | the whole modulator with mismatch at tt for three seeds at +0.5 and -0.4375 FS (six whole runs) | the datasheet |
| `make reset-recovery` | the whole modulator at -0.4375 FS leaving reset with 2 mV at OTA1's input, and with RST_N released 150 ns before CLK starts, at ss_cold and ff_cold (four whole runs) | the datasheet |
| `make model-long` | the model with the calibration at one corner's block parameters: SNDR against input level, a 2^18-point spectrum, the DC transfer from -1 to +1 FS and convergence against block length (about 11 CPU minutes) | `doc/long_runs.rst` |
| `make model-plots` | model_sndr at tt and the datasheet's spectra, estimates and convergence plots | `doc/img` |
| `make flow` | dac_cal through the OpenROAD flow alone (about 13 minutes on 2 cores) | `build/flow` |

`signoff` is the project's sign-off tool. It is installed on the machine, is
not part of this repository, and judges every limit of the specification
through the benches here. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has every failure on the pending list
`signoff/pending`, which CI prints, and is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE file per block (int1, int2, quantizer, clockgen, bias) and `modulator.sp`, which wires them with the scrambler |
| `layout/` | the script that draws int1 from the kit's PCells (`make layout`, into `build/layout/`), and the plot of a GDS |
| `rtl/` | the scrambler and its single-vector wrapper for d_cosim, and the calibration `dac_cal` |
| `model/` | the real-number model of the loop and its top with the calibration logic, for Verilator and Icarus |
| `flow/` | the OpenROAD flow configuration and constraints of `dac_cal`, run by `benches/flow.py` |
| `benches/` | ngspice testbenches as Python command benches, and the logic testbench |
| `python/firsigma/` | measurement code (decoding, loop gain, noise, settling, offsets, spectra, linearity, flow reports), the model's block parameters and runner, the error budget and the plots |
| `signoff/` | the two configurations, the locked limits copied in, and the pending list |
| `tests/` | pytest cases of the measurement code, and planted faults in `faults/` |
| `doc/` | datasheet, design review tables, design-failure notes, the int1 layout, the long model runs, and notes on noise, device voltages and the crossed corners |

Python packages are in `requirements.txt` and are installed by `make setup`.
