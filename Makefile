# gileak: standby leakage Liberty for sky130 sequential cells

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
GILEAK := bin/gileak
BUILD := build
SIGNOFF_CONFIG := signoff/gileak.toml
SIGNOFF_HDLL := signoff/gileak-hdll.toml

# the hdll twins: their own descriptions, a netlist converted from the kit's CDL, and their products
# below $(BUILD)/hdll
HDLL := --kit sky130_fd_sc_hdll
HDLL_CELLS := gileak/cells/hdll

export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export TMPDIR ?= /tmp

CORNERS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_150C_1v80
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner).lib)

# The threshold-voltage sigma of every geometry of the device sweep costs more CPU time than
# make check can spend (doc/results.rst, Threshold-voltage sigma), so make check runs the geometries the
# cells draw and the nfet_01v8 length ladder at W 0.42 um. make lib runs them all.
SIGMA_GEOMETRIES ?=
SIGMA_CHECK := \
	nfet_01v8:W0.42_L0.15 nfet_01v8:W0.64_L0.15 nfet_01v8:W0.65_L0.15 \
	nfet_01v8:W0.42_L0.18 nfet_01v8:W0.42_L0.25 nfet_01v8:W0.42_L0.5 nfet_01v8:W0.42_L1 \
	pfet_01v8_hvt:W0.42_L0.15 pfet_01v8_hvt:W0.64_L0.15 pfet_01v8_hvt:W0.75_L0.15 \
	pfet_01v8_hvt:W0.84_L0.15 pfet_01v8_hvt:W1_L0.15 \
	special_nfet_01v8:W0.36_L0.15

.PHONY: venv convert sweep fit sigma sigma-gate leak cap lib lib-hdll report verify sta yosys power unit check \
	signoff pending clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

convert: venv
	$(GILEAK) convert $(HDLL) --build $(BUILD)

sweep: venv
	$(GILEAK) sweep --build $(BUILD)

fit: sweep
	$(GILEAK) fit --build $(BUILD)
	$(GILEAK) stability --build $(BUILD)

sigma: venv
	$(GILEAK) sigma --build $(BUILD) $(foreach geometry,$(SIGMA_GEOMETRIES),--geometry $(geometry))

# fails while any judged geometry misses either reference, even when it stands in the pending list
sigma-gate: venv
	$(PY) -m gileak.devices.sigma gate $(BUILD)

leak: venv
	$(GILEAK) leak --build $(BUILD)

cap: venv
	$(GILEAK) cap --build $(BUILD)

# compare runs before cap, which measures no cell that compare leaves out of every library
lib: fit leak
	$(MAKE) sigma
	$(GILEAK) compare --build $(BUILD)
	$(GILEAK) cap --build $(BUILD)
	$(GILEAK) estimate --build $(BUILD)
	$(GILEAK) lib --build $(BUILD)
	$(GILEAK) report --build $(BUILD)
	$(MAKE) lib-hdll

lib-hdll: convert
	$(GILEAK) leak $(HDLL) --build $(BUILD)
	$(GILEAK) compare $(HDLL) --build $(BUILD)
	$(GILEAK) cap $(HDLL) --build $(BUILD)
	$(GILEAK) lib $(HDLL) --build $(BUILD)
	$(GILEAK) leak $(HDLL) --bare --corner tt_025C_1v80 --corner tt_150C_1v80 --build $(BUILD)
	$(GILEAK) report $(HDLL) --build $(BUILD)

verify: venv
	$(GILEAK) verify --build $(BUILD)
	$(GILEAK) histograms --build $(BUILD)
	$(GILEAK) verify $(HDLL) --build $(BUILD)
	$(GILEAK) histograms $(HDLL) --build $(BUILD)

# every written library, merged and per cell
sta: venv
	$(PY) -m gileak.reads sta $(BUILD)/lib
	$(PY) -m gileak.reads sta $(BUILD)/hdll/lib --cells $(HDLL_CELLS)

yosys: venv
	$(PY) -m gileak.reads yosys $(BUILD)/lib
	$(PY) -m gileak.reads yosys $(BUILD)/hdll/lib --cells $(HDLL_CELLS)

# OpenSTA's report_power leakage of each cell against its leak table
power: venv
	$(PY) -m gileak.power --build $(BUILD)
	$(PY) -m gileak.power --build $(BUILD)/hdll --cells $(HDLL_CELLS)

# one pytest worker a core, each module's tests in one worker so that its fixtures are made once; nproc
# would count one, because it follows the OMP_NUM_THREADS set above
unit: venv
	$(PY) -m pytest -q -n auto --dist loadscope tests

pending: venv
	$(PY) -m gileak.pending signoff/pending

# both configurations run before either verdict fails the target
signoff:
	status=0; signoff run $(SIGNOFF_CONFIG) || status=1; signoff run $(SIGNOFF_HDLL) || status=1; exit $$status

check: venv
	$(MAKE) unit
	$(MAKE) lib SIGMA_GEOMETRIES="$(SIGMA_CHECK)"
	$(MAKE) sigma-gate
	$(MAKE) verify
	$(MAKE) sta
	$(MAKE) yosys
	$(MAKE) power
	$(MAKE) pending
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf $(BUILD)
