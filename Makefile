# Renkit: layouts, netlists, sign-off and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh tools/cells.tcl)
GENERATORS := $(wildcard renkit/*.tcl)

LAYOUTS := $(CELLS:%=build/mag/%.mag)
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=cells/%.spice)

.PHONY: all layouts schematics netlists signoff signoff-renkit signoff-rk_bgr test clean
.DELETE_ON_ERROR:

all: layouts netlists
	$(MAKE) signoff

layouts: $(LAYOUTS)

build/mag/%.mag: $(GENERATORS)
	@mkdir -p build/mag
	$(MAGIC) renkit/build.tcl $* > build/mag/$*.build.log 2>&1 || { cat build/mag/$*.build.log; exit 1; }
	@test -f $@ || { echo "no layout written for $*"; cat build/mag/$*.build.log; exit 1; }

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: $(GENERATORS) xschem/write_schematics.tcl
	tclsh xschem/write_schematics.tcl $(CELLS)

netlists: $(NETLISTS)

cells/%.spice: xschem/%.sch tools/export_netlist.sh xschem/xschemrc $(wildcard xschem/*.sym)
	tools/export_netlist.sh $< $* $@

signoff: signoff-renkit signoff-rk_bgr

signoff-renkit: layouts netlists
	signoff run signoff/renkit.toml

signoff-rk_bgr:
	signoff run signoff/rk_bgr.toml

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
