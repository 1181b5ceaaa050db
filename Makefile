# lacvt build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vt0_core vt0_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist vt0 test check pending kit clean

all: vt0

netlist: $(NETLISTS)

# xschem comments out the top .subckt; uncomment it so the leaf is a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

vt0: netlist
	signoff sim signoff/lacvt.toml vt0 --corner tt --samples 0 --at temp=27 --at vdd=1.2

test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# Record the kit's VT0 and ISQ against L at three corners
kit:
	@mkdir -p runs
	$(PYTHON) scripts/kit_table.py --process tt --temp 27 --out build/kit/tt > runs/kit_tt_27.rst
	$(PYTHON) scripts/kit_table.py --process ss --temp 0 --out build/kit/ss > runs/kit_ss_0.rst
	$(PYTHON) scripts/kit_table.py --process ff --temp 85 --out build/kit/ff > runs/kit_ff_85.rst

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
