# firsigma build and checks

PYTHON ?= python3
VIN_FS ?= 0.5
CORNER ?= tt
ROOT := $(CURDIR)

.PHONY: all setup cosim logic dc noise-check test clean crossed mismatch reset-recovery layout model-plots model-long flow

all: cosim

# python packages and the scrambler library
setup: cosim
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# scrambler compiled for d_cosim by Verilator
cosim: build/cosim/scrambler_cosim.so

build/cosim/scrambler_cosim.so: rtl/scrambler_cosim.v rtl/scrambler.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(ROOT)/rtl/scrambler_cosim.v $(ROOT)/rtl/scrambler.sv > vlnggen.log 2>&1
	test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

logic:
	$(PYTHON) benches/logic_tb.py

# int1 drawn from its schematic with the kit's PCells; the script needs KLayout's Python module
PYTHON_EXE ?= python3
layout: build/layout/int1.gds build/layout/int1_lvs.sp

# LVS compares int1's devices; the estimated wire loads of the schematic leave, since the extraction
# carries the drawn wiring in their place
build/layout/int1_lvs.sp: analog/int1.sp
	mkdir -p build/layout
	grep -v -i ' cparasitic ' $< > $@

build/layout/int1.gds: layout/int1.py analog/int1.sp python/firsigma/netlist.py
	$(PYTHON_EXE) layout/int1.py $@

doc/img/int1_layout.png: build/layout/int1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# one DC conversion on transistors, e.g. make dc VIN_FS=-0.5 CORNER=tt
dc: setup
	signoff sim signoff/firsigma.toml mod_dc --corner $(CORNER) --at vin_fs=$(VIN_FS)

# The noise estimate's referral against clocked transients of int1 with seeded sources, at tt.
# The estimate's own run provides the deck header and netlist.
NOISE_RUN = build/signoff/firsigma.sim.noise
noise-check: setup
	signoff sim signoff/firsigma.toml noise --corner tt
	rm -rf build/noise_check && mkdir -p build/noise_check/inputs
	header=$$(find $(NOISE_RUN)/spec -name header.spice | head -1); \
	test -n "$$header" || { echo "no noise run to take the header from"; exit 1; }; \
	cp $$header $$(dirname $$header)/cells.spice $(NOISE_RUN)/spice/.spiceinit build/noise_check/inputs/
	SIGNOFF_HEADER=$(ROOT)/build/noise_check/inputs/header.spice \
	SIGNOFF_NETLIST=$(ROOT)/build/noise_check/inputs/cells.spice \
	SPICE_USERINIT_DIR=$(ROOT)/build/noise_check/inputs SIGNOFF_DIR=$(ROOT)/build/noise_check \
	$(PYTHON) benches/noise_check.py > build/noise_check/result.txt; status=$$?; \
	cat build/noise_check/result.txt; exit $$status

# Both configurations run, and the target fails if either failed. The drawn int1 runs beside the
# whole modulator, whose two waves of mod_dc runs leave cores idle at their end; its log follows.
test: setup layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build; status=0; \
	signoff run signoff/int1.toml > build/int1_signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/firsigma.toml || status=1; \
	wait $$drawn || status=1; cat build/int1_signoff.log; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

# every block's short bench at the crossed corners, outside CI; results in build/crossed
CROSSED_CORNERS := sf_cold sf_hot fs_cold fs_hot ff_hot_low ss_cold_high ss_cold_bcs ff_cold_wcs
CROSSED_BENCHES := int1_ac int2_ac comp_offset switch_ron int1_settle
crossed:
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1; \
	  tail -n 2 build/crossed/$$bench.$$corner.log | head -n 1; \
	done; done | tee build/crossed/summary.txt

# the whole modulator with mismatch at tt, three seeds, outside CI; results in build/mismatch
mismatch: setup
	signoff sim benches/mismatch.toml mod_dc --out build/mismatch -j 6 > build/mismatch.log 2>&1; status=$$?; \
	tail -n 20 build/mismatch.log; exit $$status

# the whole modulator leaving reset with an OTA1 offset and with RST_N before CLK, outside CI;
# results in build/reset_recovery
reset-recovery: setup
	signoff sim benches/reset.toml mod_dc --out build/reset_recovery -j 4 > build/reset_recovery.log 2>&1; \
	status=$$?; tail -n 20 build/reset_recovery.log; exit $$status

# spectra and element estimates of the model at tt, into doc/img
model-plots: setup
	signoff sim signoff/firsigma.toml model_sndr --corner tt --out build/model_plots
	$(PYTHON) python/firsigma/plots.py model build/model_plots/spec/model_sndr/tt doc/img

# dac_cal through the OpenROAD flow at its slow and fast corners, into build/flow
flow:
	$(PYTHON) benches/flow.py

# long runs of the model at one corner, outside CI; results in doc/long_runs.rst, plots in doc/img
model-long: setup
	mkdir -p build
	signoff sim benches/model_long.toml model_long --corner $(CORNER) --out build/model_long_$(CORNER) \
	  > build/model_long_$(CORNER).log 2>&1; status=$$?; tail -n 4 build/model_long_$(CORNER).log; exit $$status
	$(PYTHON) python/firsigma/plots.py long build/model_long_$(CORNER)/spec/model_long/$(CORNER) doc/img

clean:
	rm -rf build
