# ------------------------------------------------------------------
# Makefile: characterisation, checks and tests of the CI sample
# ------------------------------------------------------------------
VENV   ?= .venv
PYTHON ?= $(VENV)/bin/python
JOBS   ?= $(shell nproc)
CONSTRAINTS ?= all
RUN    := $(PYTHON) -m instateleak.cli run --jobs $(JOBS) --constraints $(CONSTRAINTS)

LIBRARIES := build/hd_tt_025 build/hd_tt_125 build/sg13_typ_025 build/sg13_typ_125
# the libraries that hold flip-flops; sky130's are left out at 25 C (cells/hd_025.txt)
FLOP_LIBRARIES := build/hd_tt_125 build/sg13_typ_025 build/sg13_typ_125

all: libs

# ------------------------------------------------------------------
# virtual environment
# ------------------------------------------------------------------
setup: $(VENV)/bin/instateleak

$(VENV)/bin/instateleak: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'

# ------------------------------------------------------------------
# characterisation, one folder a corner
# ------------------------------------------------------------------
libs: $(LIBRARIES)

build/hd_tt_025: FORCE
	$(RUN) --kit sky130_fd_sc_hd --corner tt --temp 25 --cells cells/hd_025.txt --out $@

build/hd_tt_125: FORCE
	$(RUN) --kit sky130_fd_sc_hd --corner tt --temp 125 --cells cells/hd.txt --out $@

build/sg13_typ_025: FORCE
	$(RUN) --kit sg13g2_stdcell --corner typ --temp 25 --cells cells/sg13.txt --out $@

build/sg13_typ_125: FORCE
	$(RUN) --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13.txt --out $@

# committed sample, kept equal to a fresh build by signoff's rebuilt check
samples: build/hd_tt_125
	cp build/hd_tt_125/cells/sky130_fd_sc_hd__a21oi_1.lib lib/samples/sky130_fd_sc_hd__a21oi_1__tt_125C_1v80.lib

# ------------------------------------------------------------------
# tests and own checks
# ------------------------------------------------------------------
test: libs
	$(PYTHON) -m pytest -q

check:
	$(PYTHON) -m instateleak.checks.replay --jobs $(JOBS) $(LIBRARIES)
	$(PYTHON) -m instateleak.checks.power $(LIBRARIES)
	$(PYTHON) -m instateleak.checks.paths --chain-only build/hd_tt_025 $(FLOP_LIBRARIES)
	$(PYTHON) -m instateleak.checks.three_state $(LIBRARIES)
ifneq ($(CONSTRAINTS),none)
	$(PYTHON) -m instateleak.checks.constraints --jobs $(JOBS) $(FLOP_LIBRARIES)
endif

# CPU figures of a fresh characterisation, cache bypassed
bench:
	rm -rf build/bench
	$(PYTHON) -m instateleak.cli run --jobs $(JOBS) --no-cache --kit sky130_fd_sc_hd --corner tt --temp 25 --cells cells/hd_025.txt --out build/bench/hd_tt_025
	$(PYTHON) -m instateleak.cli run --jobs $(JOBS) --no-cache --kit sky130_fd_sc_hd --corner tt --temp 125 --cells cells/hd.txt --out build/bench/hd_tt_125
	$(PYTHON) -m instateleak.cli run --jobs $(JOBS) --no-cache --kit sg13g2_stdcell --corner typ --temp 25 --cells cells/sg13.txt --out build/bench/sg13_typ_025
	$(PYTHON) -m instateleak.cli run --jobs $(JOBS) --no-cache --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13.txt --out build/bench/sg13_typ_125
	$(PYTHON) -m instateleak.bench build/bench/hd_tt_025 build/bench/hd_tt_125 build/bench/sg13_typ_025 build/bench/sg13_typ_125

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/sg13.toml

FORCE:

.PHONY: all setup libs samples test check bench signoff FORCE
