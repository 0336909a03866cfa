# deltatile: build and check targets. Every run folder is under build/.
#   make loop  [CORNER=tt] [FRAC=16.125]  the whole loop on transistors, near lock (bench loop)
#   make blocks [CORNER=tt]               the block benches at one corner (bench ring, both temperatures)
#   make test                              the whole check: the project's tests, then signoff run, whole
#   make netlist                           the leaf cells' netlists, from their xschem schematics
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt
FRAC ?= 16.125
CONFIG := signoff/deltatile.toml
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
JOBS ?= $(shell nproc)

.PHONY: netlist spiceinit loop blocks test unit-tests signoff pending
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/cells/%.sch scripts/netlist.tcl xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	tclsh scripts/netlist.tcl build/xschem $*

# ngspice's start-up file for runs outside signoff: one thread, the kit's OSDI models.
spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$(PDK_ROOT)" > $@

# The arguments are checked before anything is built or simulated, so a bad one overwrites nothing.
loop:
	@tclsh scripts/check_args.tcl corner '$(CORNER)' frac '$(FRAC)'
	$(MAKE) --no-print-directory netlist
	signoff sim $(CONFIG) loop --corner $(CORNER) --at frac=$(FRAC) --out build/loop/$(CORNER)-$(FRAC)

blocks:
	@tclsh scripts/check_args.tcl corner '$(CORNER)'
	$(MAKE) --no-print-directory netlist
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/blocks/$(CORNER)

unit-tests: netlist spiceinit
	tclsh tests/run.tcl

signoff: netlist
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The whole check, as CI runs it: the project's own tests, then signoff run, whole, then the
# pending list. Fails when a test fails or signoff's verdict is FAIL or ERROR.
test: unit-tests signoff pending
