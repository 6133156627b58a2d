# cedcap build: schematics, netlists and the calibration logic
CELLS := bias vmid ota1 ota2 core sw dac comp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
NETLIST_CMD = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists rtl clean
all: netlists rtl

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which may be empty in CI
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(NETLIST_CMD) -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

rtl: build/rtl/cal_sar.vvp
build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

# main job: the whole circuit calibrates and multiplies at typical
.PHONY: top check test
top: all layout
	signoff sim signoff/cedcap.toml top --corner tt --samples 0

test:
	python3 -m pytest -q tests

# CI: measurement tests, then every configuration in signoff/
check: all test
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# OTA2 layout: Magic draws it, then the rhigh marks that Magic leaves out are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout rules layout-picture
layout: build/layout/ota2.gds
build/layout/ota2.gds: layout/ota2.tcl layout/finish.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota2.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/ota2.mag || { tail -20 build/layout/magic.log; echo "ota2.tcl wrote no layout"; exit 1; }
	python3 layout/finish.py build/layout/ota2_magic.gds $@

rules: build/layout/ota2.gds
	python3 tools/rules.py build/layout/ota2.gds

layout-picture: build/layout/ota2.gds
	python3 layout/picture.py build/layout/ota2.gds layout/ota2.png

check: layout rules

# each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: all layout
	python3 tools/crossings.py --jobs 4

# datasheet plots from the last `signoff run signoff/cedcap.toml`
.PHONY: plots
plots:
	python3 tools/plots.py build/signoff/cedcap/spec --out doc/figures

# drawn leaves against the netlists of an earlier revision: devices and connections must agree.
# The DAC's reset holds and the vmid block's quiet reference came after the drawings, so the
# working tree differs from BEFORE in those two leaves; AFTER=596d5a9 compares the drawings
# themselves.
BEFORE ?= 2bdf2cd
AFTER ?= 596d5a9
.PHONY: compare-netlists
compare-netlists: netlists
	@rm -rf build/before build/after && mkdir -p build/before build/after
	@for cell in $(CELLS); do \
	  git show $(BEFORE):xschem/$$cell.sch > build/before/$$cell.sch || exit 1; \
	  $(NETLIST_CMD) -o $(CURDIR)/build/before build/before/$$cell.sch > /dev/null || exit 1; \
	  after=build/xschem/$$cell.spice; \
	  if [ -n "$(AFTER)" ]; then \
	    git show $(AFTER):xschem/$$cell.sch > build/after/$$cell.sch || exit 1; \
	    $(NETLIST_CMD) -o $(CURDIR)/build/after build/after/$$cell.sch > /dev/null || exit 1; \
	    after=build/after/$$cell.spice; \
	  fi; \
	  python3 tools/netlist_diff.py build/before/$$cell.spice $$after || exit 1; \
	done

# model yield projection with the offsets: 10,000 draws fitted to 30 mismatch samples of the whole
# model bench at slow. The bench's own yield_pct covers Ceq alone, from OTA2 and the core.
.PHONY: model-yield
model-yield: all layout
	@mkdir -p build/model_yield
	cp signoff/cedcap.toml build/model_yield/cedcap.toml
	printf '\n[[spec]]\nname = "model_samples"\nfigure = "model.error_pct"\nmax = 3\nsamples = 30\ncorners = ["slow"]\nreason = "draws the model bench mismatch samples for the projection"\nstretch = true\n' >> build/model_yield/cedcap.toml
	signoff sim build/model_yield/cedcap.toml model --corner slow --samples 30 --out build/model_yield/runs -j 8
	python3 -m cedcap.model_bench project build/model_yield/runs/spec/model/slow build/model_yield/runs/spec/model/slow_sample_*
