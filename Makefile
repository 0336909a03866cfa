# deltatile: build and check targets. Every run folder is under build/.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))

.PHONY: netlist spiceinit
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/cells/%.sch scripts/netlist.tcl xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	tclsh scripts/netlist.tcl build/xschem $*

# ngspice's start-up file for runs outside signoff: one thread, the kit's OSDI models.
spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$(PDK_ROOT)" > $@
