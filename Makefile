PDK := ihp-sg13g2
export PDK
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
PARAMS ?= tests/cases/input_pair.params
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

.PHONY: all views layout tables check-layout check-tables unit signoff test clean

all: views tables signoff

views: layout

layout:
	bin/ortho-sizer layout input_pair --params $(PARAMS)

tables:
	bin/ortho-sizer tables --jobs $(JOBS)

check-layout: layout
	$(PYTHON_EXE) layout/check_rules.py build/gds/input_pair.gds

check-tables:
	bin/ortho-sizer accuracy --jobs $(JOBS)

unit:
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/integrator.toml

test: tables unit signoff

clean:
	rm -rf build
