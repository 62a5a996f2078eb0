PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
CELLS := mirror_n mirror_p mirror_n_small mirror_p_long pair_n pair_n_small cc_cap cap_binary
LIBRARY := $(wildcard lib/ardmesh/*.tcl)
NETLISTS := $(CELLS) opamp

.PHONY: all build views rules signoff klayout-lvs pictures datasheet test clean
.DELETE_ON_ERROR:

all: build rules signoff klayout-lvs datasheet

# BUILD
# Each step of make is timed into build/step_times.txt, which CI prints.
build:
	@tools/timed.sh build $(MAKE) --no-print-directory views

views: $(CELLS:%=build/gds/%.gds) $(NETLISTS:%=build/netlist/%.spice)

build/gds/%.gds: cells/%.tcl $(LIBRARY) tools/magic_run.tcl
	@mkdir -p build/log
	MAGIC_SCRIPT=$< $(MAGIC) tools/magic_run.tcl < /dev/null > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@

build/netlist/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.sh
	tools/netlist.sh $*

# OWN RULE CHECKS
# A cell in CELLS with no built layout fails here as a missing file.
rules: build
	@tools/timed.sh rules sh -c 'for cell in $(CELLS); do \
		$${PYTHON_EXE:-python3} rules/lu_b.py build/gds/$$cell.gds $$cell || exit 1; \
		$${PYTHON_EXE:-python3} rules/wide_space.py build/gds/$$cell.gds $$cell || exit 1; \
	done'

# SIGN-OFF
signoff:
	@tools/timed.sh signoff signoff run signoff/opamp.toml

klayout-lvs: build
	@tools/timed.sh klayout-lvs sh -c 'for cell in $(CELLS); do tools/klayout_lvs.sh $$cell || exit 1; done'

# PICTURES
# Drawn by KLayout from the built layouts for doc/primitives.md, outside make all.
pictures: build
	@mkdir -p doc/pictures
	@for cell in $(CELLS); do $${PYTHON_EXE:-python3} tools/cell_picture.py build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done

datasheet:
	@echo "datasheet: nothing to build yet, the CACE datasheet and the grader are on signoff/pending"

# TESTS
test:
	@mkdir -p build/test
	@MAGIC_SCRIPT=tests/all.tcl tools/timed.sh test $(MAGIC) tools/magic_run.tcl < /dev/null

clean:
	rm -rf build
