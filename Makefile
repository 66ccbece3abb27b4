# ------------------------------------------------------------------
# Makefile: characterisation, checks and tests of the CI sample
# ------------------------------------------------------------------
VENV   ?= .venv
PYTHON ?= $(VENV)/bin/python
JOBS   ?= $(shell nproc)
FLOP_JOBS ?= $(JOBS)
RUN    := $(PYTHON) -m instateleak.cli run --jobs $(JOBS)

# CI sample: dfxtp_1 carries its constraint tables at tt_125C_1v80, sg13g2_dfrbp_1 none
LIBRARIES      := build/hd_tt_025 build/hd_tt_125 build/sg13_typ_025 build/sg13_typ_125
FLOP_LIBRARIES := build/hd_tt_125 build/sg13_typ_025 build/sg13_typ_125
CONSTRAINED    := build/hd_tt_125
CHAIN_FROM     := build/hd_tt_025

# release build: the whole first lists, every constraint table
RELEASE            := build/release/hd_tt_025 build/release/hd_tt_125 build/release/sg13_typ_025 build/release/sg13_typ_125
RELEASE_FLOPS      := build/release/hd_tt_125 build/release/sg13_typ_025 build/release/sg13_typ_125
RELEASE_JOBS       ?= 2

all: libs

# ------------------------------------------------------------------
# virtual environment
# ------------------------------------------------------------------
setup: $(VENV)/bin/instateleak

$(VENV)/bin/instateleak: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'

# ------------------------------------------------------------------
# characterisation of the CI sample, one folder a corner
# ------------------------------------------------------------------
libs: $(LIBRARIES)

build/hd_tt_025: FORCE
	$(RUN) --kit sky130_fd_sc_hd --corner tt --temp 25 --cells cells/hd_ci.txt --constraints all --out $@

# dfxtp_1's constraint searches outlast the other three corners, so this corner takes two decks at once
# and so the second core once they end
build/hd_tt_125: FORCE
	$(PYTHON) -m instateleak.cli run --jobs $(FLOP_JOBS) --kit sky130_fd_sc_hd --corner tt --temp 125 --cells cells/hd_ci.txt --constraints all --out $@

build/sg13_typ_025: FORCE
	$(RUN) --kit sg13g2_stdcell --corner typ --temp 25 --cells cells/sg13_ci.txt --constraints none --out $@

build/sg13_typ_125: FORCE
	$(RUN) --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13_ci.txt --constraints none --out $@

# committed sample, kept equal to a fresh build by signoff's rebuilt check
samples: build/hd_tt_125
	cp build/hd_tt_125/cells/sky130_fd_sc_hd__a21oi_1.lib lib/samples/sky130_fd_sc_hd__a21oi_1__tt_125C_1v80.lib

# ------------------------------------------------------------------
# tests and own checks
# ------------------------------------------------------------------
# the test files in two fixed halves, alternate files by name with three long ones moved to the first, run
# side by side on two cores; the first half's report is printed after the second's
TEST_FILES := $(sort $(wildcard tests/test_*.py))
TEST_MOVED := tests/test_gidl.py tests/test_removal.py tests/test_three_state_check.py
TEST_FIRST := $(shell printf '%s\n' $(TEST_FILES) | awk 'NR % 2 == 1') $(TEST_MOVED)
TEST_OTHER := $(filter-out $(TEST_MOVED),$(shell printf '%s\n' $(TEST_FILES) | awk 'NR % 2 == 0'))

test: libs window-ci
	@$(PYTHON) -m pytest -q $(TEST_FIRST) > build/test-first.log 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q $(TEST_OTHER); other=$$?; \
	wait $$first; code=$$?; cat build/test-first.log; \
	echo "test halves: exit $$code and $$other"; \
	[ $$code -eq 0 ] && [ $$other -eq 0 ]

check:
	$(PYTHON) -m instateleak.checks.replay --jobs $(JOBS) $(LIBRARIES)
	$(PYTHON) -m instateleak.checks.power $(LIBRARIES)
	$(PYTHON) -m instateleak.checks.paths --chain-only $(CHAIN_FROM) $(FLOP_LIBRARIES)
	$(PYTHON) -m instateleak.checks.three_state $(LIBRARIES)
	$(PYTHON) -m instateleak.checks.constraints --jobs $(JOBS) $(CONSTRAINED)

# ------------------------------------------------------------------
# current-crossing window of the first reference document
# ------------------------------------------------------------------
WINDOW := $(PYTHON) -m instateleak.cli window --out build/window

window: window-ci
	$(WINDOW) sky130_fd_sc_hd__sdfxtp_1 --pin D --edge fall
	$(WINDOW) sky130_fd_sc_hd__sdfxtp_1 --pin SCD --edge rise
	$(WINDOW) sky130_fd_sc_hd__dfxtp_1 --pin D --edge rise
	$(WINDOW) sky130_fd_sc_hd__dfxtp_1 --pin D --edge fall
	$(WINDOW) sg13g2_dfrbp_1 --pin D --edge rise
	$(WINDOW) sg13g2_dfrbp_1 --pin D --edge fall

# the case that CI runs, whose report the second simulation of tests/test_window_second.py reads
window-ci:
	$(WINDOW) sky130_fd_sc_hd__sdfxtp_1 --pin D --edge rise

# ------------------------------------------------------------------
# two-point slew fit of the second reference document
# ------------------------------------------------------------------
SLEWFIT := $(PYTHON) -m instateleak.cli slewfit

# fresh searches at the document's clock slews; the written tables are fitted with
# instateleak slewfit DIR on a run folder that holds them
slewfit:
	$(SLEWFIT) --fresh sky130_fd_sc_hd__sdfxtp_1 --pin D
	$(SLEWFIT) --fresh sg13g2_dfrbp_1 --pin D --corner typ --temp 25
	$(SLEWFIT) --fresh sg13g2_dfrbp_1 --pin D --corner typ --temp 125

# ------------------------------------------------------------------
# release build: the whole first lists at four corners, every
# constraint table, then the own checks, compare and signoff
# ------------------------------------------------------------------
RELEASE_RUN := $(PYTHON) -m instateleak.cli run --jobs $(RELEASE_JOBS) --constraints all

release-libs: $(RELEASE)

build/release/hd_tt_025: FORCE
	$(RELEASE_RUN) --kit sky130_fd_sc_hd --corner tt --temp 25 --cells cells/hd_release.txt --out $@

build/release/hd_tt_125: FORCE
	$(RELEASE_RUN) --kit sky130_fd_sc_hd --corner tt --temp 125 --cells cells/hd_release.txt --out $@

build/release/sg13_typ_025: FORCE
	$(RELEASE_RUN) --kit sg13g2_stdcell --corner typ --temp 25 --cells cells/sg13_release.txt --out $@

build/release/sg13_typ_125: FORCE
	$(RELEASE_RUN) --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13_release.txt --out $@

# every step runs even when an earlier one fails, so that each verdict is recorded, and the target fails at
# the end if any step did
release:
	status=0; \
	$(MAKE) -j4 release-libs || status=1; \
	$(MAKE) check LIBRARIES="$(RELEASE)" FLOP_LIBRARIES="$(RELEASE_FLOPS)" CONSTRAINED="$(RELEASE_FLOPS)" \
		CHAIN_FROM=build/release/hd_tt_025 || status=1; \
	signoff run signoff/hd-release.toml || status=1; \
	signoff run signoff/sg13-release.toml || status=1; \
	$(VENV)/bin/instateleak compare build/release/hd_tt_025 --shipped || status=1; \
	$(VENV)/bin/instateleak compare build/release/sg13_typ_025 --shipped || status=1; \
	FA_POWER_LIBERTY=build/release/hd_tt_025/cells/sky130_fd_sc_hd__fa_1.lib FA_POWER_VERILOG=tests/cases/fa_1_toggle.v \
		sta -no_init -exit tcl/fa_power.tcl || status=1; \
	exit $$status

# CPU figures of a fresh characterisation of the CI sample, cache bypassed
BENCH := $(PYTHON) -m instateleak.cli run --jobs $(JOBS) --no-cache

bench:
	rm -rf build/bench
	$(BENCH) --kit sky130_fd_sc_hd --corner tt --temp 25 --cells cells/hd_ci.txt --constraints all --out build/bench/hd_tt_025
	$(BENCH) --kit sky130_fd_sc_hd --corner tt --temp 125 --cells cells/hd_ci.txt --constraints all --out build/bench/hd_tt_125
	$(BENCH) --kit sg13g2_stdcell --corner typ --temp 25 --cells cells/sg13_ci.txt --constraints none --out build/bench/sg13_typ_025
	$(BENCH) --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13_ci.txt --constraints none --out build/bench/sg13_typ_125
	$(PYTHON) -m instateleak.bench build/bench/hd_tt_025 build/bench/hd_tt_125 build/bench/sg13_typ_025 build/bench/sg13_typ_125

# setup and hold at five by five by interpolation and by bisection, side by side
bench-search:
	$(PYTHON) -m instateleak.bench_search --kit sky130_fd_sc_hd --corner tt --temp 125 --cell sky130_fd_sc_hd__dfxtp_1 --out build/bench-search/dfxtp_1
	$(PYTHON) -m instateleak.bench_search --kit sg13g2_stdcell --corner typ --temp 25 --cell sg13g2_dfrbp_1 --out build/bench-search/dfrbp_1

# the same figures of the release build's folders, which make release left
bench-release:
	$(PYTHON) -m instateleak.bench $(RELEASE)

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/sg13.toml

FORCE:

.PHONY: all setup libs samples test check release release-libs bench bench-search bench-release signoff window window-ci slewfit FORCE
