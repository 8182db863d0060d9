# gileak: standby leakage Liberty for sky130 sequential cells

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
GILEAK := bin/gileak
BUILD := build
SIGNOFF_CONFIG := signoff/gileak.toml

export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export TMPDIR ?= /tmp

CORNERS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_150C_1v80
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner).lib)

.PHONY: venv sweep fit leak cap lib report verify sta yosys power unit check signoff pending clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

sweep: venv
	$(GILEAK) sweep --build $(BUILD)

fit: sweep
	$(GILEAK) fit --build $(BUILD)
	$(GILEAK) stability --build $(BUILD)

leak: venv
	$(GILEAK) leak --build $(BUILD)

cap: venv
	$(GILEAK) cap --build $(BUILD)

lib: fit leak cap
	$(GILEAK) compare --build $(BUILD)
	$(GILEAK) estimate --build $(BUILD)
	$(GILEAK) lib --build $(BUILD)
	$(GILEAK) report --build $(BUILD)

verify: venv
	$(GILEAK) verify --build $(BUILD)
	$(GILEAK) histograms --build $(BUILD)

# every written library, merged and per cell
sta: venv
	$(PY) -m gileak.reads sta $(BUILD)/lib

yosys: venv
	$(PY) -m gileak.reads yosys $(BUILD)/lib

# OpenSTA's report_power leakage of each cell against its leak table
power: venv
	$(PY) -m gileak.power --build $(BUILD)

# one pytest worker a core, each module's tests in one worker so that its fixtures are made once; nproc
# would count one, because it follows the OMP_NUM_THREADS set above
unit: venv
	$(PY) -m pytest -q -n auto --dist loadscope tests

pending: venv
	$(PY) -m gileak.pending signoff/pending

signoff:
	signoff run $(SIGNOFF_CONFIG)

check: venv
	$(MAKE) unit
	$(MAKE) lib
	$(MAKE) verify
	$(MAKE) sta
	$(MAKE) yosys
	$(MAKE) power
	$(MAKE) pending
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf $(BUILD)
