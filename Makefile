PDK := ihp-sg13g2
export PDK
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

TABLES := build/tables/.built
SIZING := build/integrator/sizing.tcl
PAIR_PARAMS := build/integrator/input_pair.params

.PHONY: all views size schematic noise-bench loop-bench layout tables check-layout check-tables check-ota check-integrator crossings extraction extraction-cells extraction-tile tile-figures picture time-benches unit refusals signoff test clean

all: views signoff

views: schematic layout noise-bench loop-bench

$(TABLES): lib/tables.tcl signoff/integrator.limits.toml
	bin/ortho-sizer tables --jobs $(JOBS)
	touch $@

tables:
	bin/ortho-sizer tables --jobs $(JOBS)
	touch $(TABLES)

$(SIZING): $(TABLES) spec/integrator.tcl signoff/integrator.limits.toml lib/sizer.tcl lib/integrator.tcl lib/margin.tcl lib/lookup.tcl lib/limits.tcl \
		lib/ota.tcl lib/ota_layout.tcl lib/rows.tcl lib/pair.tcl lib/cf_layout.tcl lib/switch_layout.tcl
	bin/ortho-sizer size integrator

size: $(SIZING)

# Written to build/xschem and build/benches and compared by signoff with the committed
# xschem/ and benches/noise.sp. The noise bench names the devices of the tile's
# extraction, which signoff simulates, so it is written once the tile is drawn.
schematic: $(SIZING)
	bin/ortho-sizer schematic integrator --xschem build/xschem

noise-bench: schematic layout
	rm -f build/extracted/integrator.spice
	$(SIGNOFF) extract signoff/integrator.toml integrator
	bin/ortho-sizer bench noise --netlist build/extracted/integrator.spice

# The loop bench wires the cells itself; what the tile adds between them goes into
# its deck from the extractions of the tile and of the four cells.
loop-bench: noise-bench
	$(SIGNOFF) extract signoff/integrator.toml ota cf_array int_switches sc_cmfb
	bin/ortho-sizer bench loop --netlist build/extracted/integrator.spice --cells build/extracted

layout: $(SIZING)
	bin/ortho-sizer layout input_pair --params $(PAIR_PARAMS)
	bin/ortho-sizer layout ota --sizing $(SIZING)
	bin/ortho-sizer layout cf_array --sizing $(SIZING)
	bin/ortho-sizer layout int_switches --sizing $(SIZING)
	bin/ortho-sizer layout sc_cmfb --sizing $(SIZING)
	bin/ortho-sizer layout integrator --sizing $(SIZING)

# Every cell is checked before the target fails, so that one run reports them all
check-layout: layout
	status=0; \
	$(PYTHON_EXE) layout/check_rules.py build/gds/input_pair.gds || status=1; \
	for cell in ota cf_array int_switches sc_cmfb integrator; do \
		$(PYTHON_EXE) layout/check_rules.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	exit $$status

check-tables: $(TABLES)
	bin/ortho-sizer accuracy --jobs $(JOBS)

check-ota: schematic
	bin/ortho-sizer compare integrator --jobs $(JOBS)

# Clocked transient from uncharged capacitors, its DC-aided hold point, the step response
# of the schematic and of the extracted tile,
# the full-scale residue, nine charges of the linearity bench and its warm-up, the
# sampled noise of the pre-charge and track switches alone, the noise cycles in the frame
# of the limits and with trnoise sources, and the planted doubling of the pre-charge sources
check-integrator: views
	bin/ortho-sizer bench noise --out build/benches/noise_schematic.sp
	bin/ortho-sizer bench noise --cycles trnoise --out build/benches/noise_trnoise.sp
	rm -rf build/planted
	mkdir -p build/planted
	cp -r bin lib build/planted/
	patch -d build/planted -p1 < tests/cases/noise/precharge_doubled.patch
	build/planted/bin/ortho-sizer bench noise --out build/planted/noise.sp
	JOBS=$(JOBS) $(TCLSH) benches/checks/run.tcl clocked hold_point step step_tile fullscale@tt fullscale@ss_hot fullscale@ff_cold \
		linearity9@tt linearity9@ss_hot linearity9@ff_cold warmup@tt ktc@tt ktc_track@tt frames@ss_hot \
		trnoise_cycles@tt precharge_doubled@tt

# op, openloop, loop and linearity at the sixteen crossings of the ranges on the
# schematic, outside CI; writes doc/crossings.md
crossings: schematic
	$(TCLSH) benches/checks/crossings.tcl --jobs $(JOBS)

# One run of each bench at tt, on the schematic and with the extracted OTA, for doc/budgets.md
time-benches: views
	rm -f build/extracted/*.spice
	$(SIGNOFF) extract signoff/integrator.toml ota
	$(TCLSH) benches/checks/time.tcl

# op, openloop and loop at every corner on the schematic and on the extracted tile
# (the loop bench on the extracted cells with the tile's wiring), outside CI;
# writes doc/extraction.md
extraction: views
	rm -f build/extracted/*.spice
	$(SIGNOFF) extract signoff/integrator.toml integrator ota cf_array int_switches sc_cmfb
	$(TCLSH) benches/checks/extraction.tcl --jobs $(JOBS)

# loop and linearity at tt with the extracted cells around the OTA, the extracted
# Cf against its units, cmrr at the tt samples with the extracted array, outside
# CI; writes doc/cells_extraction.md
extraction-cells: views
	rm -f build/extracted/*.spice
	$(SIGNOFF) extract signoff/integrator.toml ota cf_array int_switches sc_cmfb
	$(TCLSH) benches/checks/cells.tcl --jobs $(JOBS)

# The shield's capacitance on each output of the extracted tile against its
# hand figure, outside CI; writes doc/tile_extraction.md
extraction-tile: views
	rm -f build/extracted/*.spice
	$(SIGNOFF) extract signoff/integrator.toml integrator
	$(TCLSH) benches/checks/tile.tcl

# The linearity figures of signoff against a plain ngspice run of its deck, and the
# reset noise on the extracted tile against kT/C of the drawn Cf, at tt, outside CI;
# writes doc/tile_figures.md
tile-figures: views
	JOBS=$(JOBS) $(TCLSH) benches/checks/figures.tcl

# The pictures of the layouts in doc/input_pair.md, doc/ota.md and doc/integrator.md
picture: layout
	$(PYTHON_EXE) doc/render_layout.py build/gds/input_pair.gds doc/input_pair.png --cell input_pair
	$(PYTHON_EXE) doc/render_layout.py build/gds/ota.gds doc/ota_layout.png --cell ota --width 700
	for cell in cf_array int_switches sc_cmfb; do \
		$(PYTHON_EXE) doc/render_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png --cell $$cell --width 700 || exit 1; \
	done
	$(PYTHON_EXE) doc/render_layout.py build/gds/integrator.gds doc/integrator_layout.png --cell integrator --width 900

# The tests read the tables, the sizing and the netlists
unit: views
	$(TCLSH) tests/all.tcl

# Each planted wrong answer of tests/cases/refusals applied to a copy of the tree,
# whose matching tests must then fail; outside CI
refusals: $(SIZING)
	$(TCLSH) tests/refusals.tcl

signoff: views
	$(SIGNOFF) run signoff/integrator.toml

test: views unit signoff

clean:
	rm -rf build
