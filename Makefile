# ans7-sampling-clock build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/sampling_clock.toml
BENCH ?= blocks
CORNER ?= tt
LEAVES := $(wildcard cells/leaf/*.sch)
NETLISTS := $(patsubst cells/leaf/%.sch,build/xschem/%.spice,$(LEAVES))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist lint test sim signoff clean

all: netlist lint

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: cells/leaf/%.sch cells/xschemrc $(wildcard cells/asap7/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; exit 1; }

# LOGIC
lint: $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module adpll_logic $(RTL)
	verilator --lint-only -Wall --top-module adpll_cosim $(RTL)

# TESTS
test: netlist lint
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
