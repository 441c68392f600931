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

.PHONY: all setup netlist loop tuning bench loop-standin filter-ac layout pictures test ci clean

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
loop tuning: setup netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bench: setup netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block check decks (make check-filter_ac, check-cp_check CORNER=slow, ...)
# A deck that includes corner.spice runs at CORNER; the others keep their own corner.
CORNER_LIBS_tt   := mos_tt res_typ cap_typ 27 1.2
CORNER_LIBS_slow := mos_ss res_wcs cap_wcs 105 1.14
CORNER_LIBS_fast := mos_ff res_bcs cap_bcs -40 1.26
CHECKS := build/checks/$(CORNER)

check-%: netlist
	@test -n "$(CORNER_LIBS_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	@mkdir -p $(CHECKS)/$*
	sed 's|$$PDK_ROOT/$$PDK|$(PDK_ROOT)/ihp-sg13g2|' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit \
	    > $(CHECKS)/$*/.spiceinit
	set -- $(CORNER_LIBS_$(CORNER)); printf '%s\n' ".lib cornerMOSlv.lib $$1" ".lib cornerRES.lib $$2" \
	    ".lib cornerCAP.lib $$3" ".temp $$4" ".param vsup = $$5" > $(CHECKS)/$*/corner.spice
	cd $(CHECKS)/$* && PDK=ihp-sg13g2 ngspice -b $(abspath benches/$*.spice) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@! grep -iE '^(error|fatal)|simulation\(s\) aborted|timestep too small' $(CHECKS)/$*/$*.log || exit 1
	@grep -E '^[a-z_0-9.]+ *= *[-0-9.e+]+' $(CHECKS)/$*/$*.log || { echo "no figures in $(CHECKS)/$*/$*.log"; exit 1; }

filter-ac: check-filter_ac

# behavioural stand-ins in place of the leaves not named in REAL (make loop-standin REAL="pfd cp")
STANDIN := build/standin
REAL    ?=
loop-standin: setup $(REAL:%=build/netlist/%.spice)
	@mkdir -p $(STANDIN)/spice
	printf '%s\n' '.lib cornerMOSlv.lib mos_tt' '.lib cornerRES.lib res_typ' \
	    '.lib cornerCAP.lib cap_typ' '.temp 27' '.param vdd=1.2' \
	    '.include $(abspath spice/coil.spice)' > $(STANDIN)/header.spice
	awk -v real=" $(REAL) " '/^\.subckt/ { skip = index(real, " " $$2 " ") > 0 } !skip { print } /^\.ends/ { skip = 0 }' \
	    benches/standins.spice > $(STANDIN)/cells.spice
	cat $(REAL:%=build/netlist/%.spice) $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	    >> $(STANDIN)/cells.spice
	sed 's|^setcs sourcepath = (|& $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models|; s|$$PDK_ROOT/$$PDK|$(PDK_ROOT)/ihp-sg13g2|' \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $(STANDIN)/spice/.spiceinit
	SOLAF_STANDINS=$(if $(filter-out $(REAL),$(CELLS)),1,) SPICE_USERINIT_DIR=$(abspath $(STANDIN)/spice) SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt \
	    SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_DIR=$(abspath $(STANDIN)) \
	    SIGNOFF_HEADER=$(abspath $(STANDIN)/header.spice) SIGNOFF_NETLIST=$(abspath $(STANDIN)/cells.spice) \
	    $(PYTHON) benches/run.py loop

# ------------------------------------------------------------------ layouts
# Each script writes its GDS into the folder it runs in.
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null \
	    || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no GDS from $<"; tail -20 build/layout/$*.log; exit 1; }
	@if [ $* = cp ] || [ $* = pfd ]; then $(PYTHON) layout/gds_markers.py $@ || { rm -f $@; exit 1; }; fi

# Magic leaves the rhigh and rppd marker layers out of the GDS
build/layout/cp.gds build/layout/pfd.gds: layout/gds_markers.py $(VENV)/ready

# the pump's script takes every device size from its schematic netlist
build/layout/cp.gds: build/netlist/cp.spice

# the drawn pump's netlist for the loop benches, fingers merged
layout: build/layout/cp.merged.spice

build/layout/cp.merged.spice: build/layout/cp.gds layout/merge_fingers.py signoff/cp.toml
	signoff extract signoff/cp.toml cp
	python3 layout/merge_fingers.py build/extracted/cp.spice > $@.tmp && mv $@.tmp $@

# pictures of the built layouts for the documents
pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------ tests
# the wide-line space check reads the drawn blocks
test: setup build/layout/cp.gds build/layout/pfd.gds
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build
