# lacvt build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# Project venv, first on PATH so that bench scripts find numpy and scipy
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vt0_core vt0_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlist vt0 test check pending kit loop-factor hot-corners plots clean

all: vt0

netlist: $(NETLISTS)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# xschem comments out the top .subckt; uncomment it so the leaf is a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

vt0: netlist venv
	signoff sim signoff/lacvt.toml vt0 --corner tt --samples 0 --at temp=27 --at vdd=1.2 --at ramp=10u

test: venv
	$(PYTHON) -m pytest -q tests

check: netlist venv test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# Record the kit's VT0 and ISQ against L at three corners
kit: venv
	@mkdir -p runs
	$(PYTHON) scripts/kit_table.py --process tt --temp 27 --out build/kit/tt > runs/kit_tt_27.rst
	$(PYTHON) scripts/kit_table.py --process ss --temp 0 --out build/kit/ss > runs/kit_ss_0.rst
	$(PYTHON) scripts/kit_table.py --process ff --temp 85 --out build/kit/ff > runs/kit_ff_85.rst

# Record the output shift for a 1 mV VT step on M2 and M1
loop-factor: netlist venv
	@mkdir -p runs
	{ $(PYTHON) scripts/shift_run.py --device M2; $(PYTHON) scripts/shift_run.py --device M1; } > runs/loop_factor.txt

# Record vt0 at the fast and slow corners at 85 C; the missed rows make signoff exit 1, so count the runs instead
hot-corners: netlist venv
	@mkdir -p runs
	signoff sim signoff/lacvt.toml vt0 --corner ff_hot,ss_cold --at temp=85 --at ramp=10u --samples 0 --out build/runs/hot_corners > runs/hot_corners.txt || true
	@grep -q '^vt0 ' runs/hot_corners.txt && ! grep -q 'ngspice:\|cannot measure' runs/hot_corners.txt || { echo "hot-corners: the runs did not complete"; exit 1; }

# Plot the error row of the last sign-off run
plots: venv
	$(PYTHON) scripts/plot_error.py build/signoff/lacvt/spec/values.csv --out doc/error_vs_temperature.png

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
