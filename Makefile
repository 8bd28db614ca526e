# firsigma build and checks

PYTHON ?= python3
VIN_FS ?= 0.5
CORNER ?= tt
ROOT := $(CURDIR)

.PHONY: all setup cosim logic dc noise-check test clean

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

test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/firsigma.toml
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
