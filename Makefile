PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
CELLS := mirror_n mirror_p
LIBRARY := $(wildcard lib/ardmesh/*.tcl)

.PHONY: all build signoff klayout-lvs datasheet test clean
.DELETE_ON_ERROR:

all: build signoff klayout-lvs datasheet

# BUILD
build: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice)

build/gds/%.gds: cells/%.tcl $(LIBRARY) tools/magic_run.tcl
	@mkdir -p build/log
	MAGIC_SCRIPT=$< $(MAGIC) tools/magic_run.tcl < /dev/null > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@

build/netlist/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $*

# SIGN-OFF
signoff:
	signoff run signoff/opamp.toml

klayout-lvs: build
	@for cell in $(CELLS); do tools/klayout_lvs.sh $$cell || exit 1; done

datasheet:
	@echo "datasheet: nothing to build yet, the CACE datasheet and the grader are on signoff/pending"

# TESTS
test:
	@mkdir -p build/test
	MAGIC_SCRIPT=tests/all.tcl $(MAGIC) tools/magic_run.tcl < /dev/null

clean:
	rm -rf build
