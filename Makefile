# Renkit: layouts, netlists, sign-off and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh tools/cells.tcl)
ifneq ($(.SHELLSTATUS),0)
$(error tools/cells.tcl cannot list the cells of renkit/cells.tcl, see the message above)
endif
GENERATORS := $(wildcard renkit/*.tcl renkit/lib/*.tcl)

LAYOUTS := $(CELLS:%=build/mag/%.mag)
VIEWS := build/views
BUILT_SCHEMATICS := $(CELLS:%=$(VIEWS)/xschem/%.sch)
BUILT_NETLISTS := $(CELLS:%=$(VIEWS)/cells/%.spice)
EXPORT_INPUTS := tools/export_netlist.sh xschem/xschemrc $(wildcard xschem/*.sym)

# The PTAT stage is drawn from its own cells and kit devices at the sizes of sizing/sizes.tcl
SIZES := sizing/sizes.tcl
STAGE_CELLS := $(filter rk_stage_%,$(CELLS))
STAGE_SCHEMATIC := $(VIEWS)/xschem/rk_ptat_stage.sch
STAGE_NETLIST := $(VIEWS)/cells/rk_ptat_stage.spice

# The CTAT core and its start-up are drawn from kit devices at the sizes of sizing/ctat_sizes.tcl
CTAT_SIZES := sizing/ctat_sizes.tcl
CTAT_SCHEMATICS := $(VIEWS)/xschem/rk_ctat.sch $(VIEWS)/xschem/rk_startup.sch
CTAT_NETLISTS := $(VIEWS)/cells/rk_ctat.spice $(VIEWS)/cells/rk_startup.spice

# The chain benches of rk_blocks are written from the same sizes, and their twins on the
# laid-out primitives from the stage's exported netlist too
BENCH_NAMES := stage_loop stage_step chain_step chain_loop chain_line chain_psrr \
	chain_step_laid chain_loop_laid
BENCH_DECKS := $(BENCH_NAMES:%=$(VIEWS)/benches/%.spice)

# Cells with no matched group by design: the checker proves their rings and dummies only
NO_GROUP := rk_triode_50k rk_triode_200k rk_mim_0p5 rk_mim_1p0 rk_stage_miller rk_stage_mirror_cap rk_ring_ptap rk_ring_ntap rk_ring_dnw

.PHONY: all layouts views update-views check-geometry signoff signoff-renkit signoff-rk_bgr signoff-rk_blocks test sizing clean
.DELETE_ON_ERROR:
.SECONDARY: $(BUILT_SCHEMATICS) $(STAGE_SCHEMATIC) $(CTAT_SCHEMATICS)

# With make -k, a failing checker still leaves the sign-off runs to run
all: layouts views check-geometry signoff

layouts: $(LAYOUTS)

build/mag/%.mag: $(GENERATORS)
	@mkdir -p build/mag
	$(MAGIC) renkit/build.tcl $* > build/mag/$*.build.log 2>&1 || { cat build/mag/$*.build.log; exit 1; }
	@test -f $@ || { echo "no layout written for $*"; cat build/mag/$*.build.log; exit 1; }

$(STAGE_CELLS:%=build/mag/%.mag): $(SIZES)

# Schematics and netlists are built under build/views. signoff's rebuilt check holds the
# committed copies in xschem/ and cells/ equal to them; update-views refreshes those copies.
views: $(BUILT_NETLISTS) $(STAGE_NETLIST) $(CTAT_NETLISTS) $(BENCH_DECKS)

$(BENCH_DECKS) &: $(SIZES) sizing/lib/circuit.tcl benches/rk_blocks/decks.tcl benches/rk_blocks/write_decks.tcl $(STAGE_NETLIST)
	tclsh benches/rk_blocks/write_decks.tcl $(VIEWS)/benches $(STAGE_NETLIST)

$(VIEWS)/xschem/%.sch: $(GENERATORS) xschem/write_schematics.tcl
	RENKIT_VIEWS=$(VIEWS) tclsh xschem/write_schematics.tcl $*

$(STAGE_CELLS:%=$(VIEWS)/xschem/%.sch): $(SIZES)

$(STAGE_SCHEMATIC): $(GENERATORS) $(SIZES) sizing/lib/circuit.tcl xschem/write_stage.tcl xschem/write_schematics.tcl
	RENKIT_VIEWS=$(VIEWS) tclsh xschem/write_stage.tcl

$(CTAT_SCHEMATICS) &: $(GENERATORS) $(CTAT_SIZES) sizing/lib/circuit.tcl xschem/write_ctat.tcl xschem/write_schematics.tcl
	RENKIT_VIEWS=$(VIEWS) tclsh xschem/write_ctat.tcl

$(VIEWS)/cells/%.spice: $(VIEWS)/xschem/%.sch $(EXPORT_INPUTS)
	tools/export_netlist.sh $< $* $@

update-views: views
	cp $(BUILT_SCHEMATICS) $(STAGE_SCHEMATIC) $(CTAT_SCHEMATICS) xschem/
	cp $(BUILT_NETLISTS) $(STAGE_NETLIST) $(CTAT_NETLISTS) cells/
	cp $(BENCH_DECKS) benches/rk_blocks/

build/gds/%.gds: build/mag/%.mag tools/write_gds.tcl
	@mkdir -p build/gds
	$(MAGIC) tools/write_gds.tcl $* > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -f $@ || { echo "no GDS written for $*"; cat build/gds/$*.log; exit 1; }

# The cells are those of signoff/renkit.toml; the list is read when the rule runs, so a
# configuration that can't be read stops it
check-geometry: layouts
	@cells=$$(tclsh tools/library_cells.tcl signoff/renkit.toml) || exit 1; \
	$(MAKE) --no-print-directory $$(printf 'build/gds/%s.gds ' $$cells) || exit 1; \
	$(PYTHON_EXE) checks/geometry.py $(NO_GROUP:%=--no-group %) $$(printf 'build/gds/%s.gds ' $$cells)

signoff: signoff-renkit signoff-rk_bgr signoff-rk_blocks

signoff-renkit: layouts views
	signoff run signoff/renkit.toml

signoff-rk_bgr:
	signoff run signoff/rk_bgr.toml

signoff-rk_blocks: layouts views
	signoff run signoff/rk_blocks.toml

test:
	tclsh tests/run.tcl

# The sizing study runs outside CI (17 minutes with -workers 5 on eight cores); its report is the record
sizing:
	tclsh sizing/run.tcl

clean:
	rm -rf build
