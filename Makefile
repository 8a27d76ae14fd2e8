# ans7-sampling-clock build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/sampling_clock.toml
BENCH ?= blocks
CORNER ?= tt
LEAVES := $(wildcard cells/leaf/*.sch)
NETLISTS := $(patsubst cells/leaf/%.sch,build/xschem/%.spice,$(LEAVES))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist lint test sim signoff loop-every-n tdc-bisect clean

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

# LOOP RUN AT EVERY N
# Typical corner, one run a core, each in build/loop-every-n/nN with its figures and messages in nN.txt.
LOOP_JOBS ?= 4

loop-every-n: netlist
	@mkdir -p build/loop-every-n
	printf '%s\n' 12 13 14 15 16 | xargs -P $(LOOP_JOBS) -I{} sh -c \
	  'SIGNOFF_DIR=build/loop-every-n/n{} SIGNOFF_CORNER=tt $(PYTHON) benches/characterise.py loop --n {} \
	  >build/loop-every-n/n{}.txt 2>&1; status=$$?; echo "exit $$status" >>build/loop-every-n/n{}.txt; exit $$status'

# TDC BISECTION
# Outside CI. Stops bisected onto stage 7's copy decision at 7/8 and 15/0, the two edges at once.
CWIRE ?=
TDC_BISECT_DIR ?= build/tdc-bisect

tdc-bisect: netlist
	@mkdir -p $(TDC_BISECT_DIR)
	nice -n 5 $(PYTHON) benches/blocks/tdc.py bisect $(TDC_BISECT_DIR)/$(CORNER)$(if $(CWIRE),-$(CWIRE)) $(CORNER) $(CWIRE)

# SIGN-OFF
signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
