PDK := ihp-sg13g2
export PDK
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
PARAMS ?= tests/cases/input_pair.params

.PHONY: all views layout check-layout unit signoff test clean

all: views signoff

views: layout

layout:
	bin/ortho-sizer layout input_pair --params $(PARAMS)

check-layout: layout
	$(PYTHON_EXE) layout/check_rules.py build/gds/input_pair.gds

unit:
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/integrator.toml

test: unit signoff

clean:
	rm -rf build
