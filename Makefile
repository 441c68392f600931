# ------------------------------------------------------------------ Makefile
# SOLAF build, benches and tests

CELLS    := bias pfd cp sampler loopfilter adaptive vco prescaler counter outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/solaf.toml
CORNER   ?= tt
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlist loop tuning bench test ci clean

all: netlist

# ------------------------------------------------------------------ python
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------ netlists
netlist: $(NETLISTS)

# xschem drops runs that start together without a $HOME/.xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $(notdir $<)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------ benches
loop tuning: setup netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bench: setup netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------ tests
test: setup
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build
