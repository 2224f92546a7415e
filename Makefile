# Renkit: layouts, netlists, sign-off and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh tools/cells.tcl)
GENERATORS := $(wildcard renkit/*.tcl renkit/lib/*.tcl)

LAYOUTS := $(CELLS:%=build/mag/%.mag)
VIEWS := build/views
BUILT_SCHEMATICS := $(CELLS:%=$(VIEWS)/xschem/%.sch)
BUILT_NETLISTS := $(CELLS:%=$(VIEWS)/cells/%.spice)
EXPORT_INPUTS := tools/export_netlist.sh xschem/xschemrc $(wildcard xschem/*.sym)

.PHONY: all layouts views update-views signoff signoff-renkit signoff-rk_bgr test clean
.DELETE_ON_ERROR:
.SECONDARY: $(BUILT_SCHEMATICS)

all: layouts views
	$(MAKE) signoff

layouts: $(LAYOUTS)

build/mag/%.mag: $(GENERATORS)
	@mkdir -p build/mag
	$(MAGIC) renkit/build.tcl $* > build/mag/$*.build.log 2>&1 || { cat build/mag/$*.build.log; exit 1; }
	@test -f $@ || { echo "no layout written for $*"; cat build/mag/$*.build.log; exit 1; }

# Schematics and netlists are built under build/views. signoff's rebuilt check holds the
# committed copies in xschem/ and cells/ equal to them; update-views refreshes those copies.
views: $(BUILT_NETLISTS)

$(VIEWS)/xschem/%.sch: $(GENERATORS) xschem/write_schematics.tcl
	RENKIT_VIEWS=$(VIEWS) tclsh xschem/write_schematics.tcl $*

$(VIEWS)/cells/%.spice: $(VIEWS)/xschem/%.sch $(EXPORT_INPUTS)
	tools/export_netlist.sh $< $* $@

update-views: views
	cp $(BUILT_SCHEMATICS) xschem/
	cp $(BUILT_NETLISTS) cells/

signoff: signoff-renkit signoff-rk_bgr

signoff-renkit: layouts views
	signoff run signoff/renkit.toml

signoff-rk_bgr:
	signoff run signoff/rk_bgr.toml

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
