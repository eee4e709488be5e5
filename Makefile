PDK := ihp-sg13g2
export PDK
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

TABLES := build/tables/.built
SIZING := build/integrator/sizing.tcl
PAIR_PARAMS := build/integrator/input_pair.params

.PHONY: all views size schematic layout tables check-layout check-tables check-ota check-integrator crossings time-benches unit signoff test clean

all: views signoff

views: schematic layout

$(TABLES): lib/tables.tcl signoff/integrator.limits.toml
	bin/ortho-sizer tables --jobs $(JOBS)
	touch $@

tables:
	bin/ortho-sizer tables --jobs $(JOBS)
	touch $(TABLES)

$(SIZING): $(TABLES) spec/integrator.tcl signoff/integrator.limits.toml lib/sizer.tcl lib/integrator.tcl lib/margin.tcl lib/lookup.tcl lib/limits.tcl
	bin/ortho-sizer size integrator

size: $(SIZING)

# Written to build/xschem and build/benches and compared by signoff with the committed
# xschem/ and benches/noise.sp
schematic: $(SIZING)
	bin/ortho-sizer schematic integrator --xschem build/xschem
	bin/ortho-sizer bench noise

layout: $(SIZING)
	bin/ortho-sizer layout input_pair --params $(PAIR_PARAMS)

check-layout: layout
	$(PYTHON_EXE) layout/check_rules.py build/gds/input_pair.gds

check-tables: $(TABLES)
	bin/ortho-sizer accuracy --jobs $(JOBS)

check-ota: schematic
	bin/ortho-sizer compare integrator --jobs $(JOBS)

# Clocked transient from uncharged capacitors, its DC-aided hold point, the step response,
# the full-scale residue, nine charges of the linearity bench and its warm-up, the
# reset noise of the pre-charge switches alone, and the noise cycles in the frame of the limits
check-integrator: schematic
	JOBS=$(JOBS) $(TCLSH) benches/checks/run.tcl clocked hold_point step fullscale@tt fullscale@ss_hot fullscale@ff_cold \
		linearity9@tt linearity9@ss_hot linearity9@ff_cold warmup@tt ktc@tt frames@ss_hot

# op, openloop, loop and linearity at the sixteen crossings of the ranges on the
# schematic, outside CI; writes doc/crossings.md
crossings: schematic
	$(TCLSH) benches/checks/crossings.tcl --jobs $(JOBS)

# One run of each bench at tt, on the schematic and with the extracted cells, for doc/budgets.md
time-benches: views
	$(SIGNOFF) extract signoff/integrator.toml input_pair
	$(TCLSH) benches/checks/time.tcl

# The tests read the tables, the sizing and the netlists
unit: views
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/integrator.toml

test: views unit signoff

clean:
	rm -rf build
