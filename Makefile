# nakprim build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh
PYTHON_EXE ?= python3

CELLS := $(sort $(wildcard cells/*.tcl))
NAMES := $(notdir $(basename $(CELLS)))
PACKAGE := $(wildcard nakprim/*.tcl nakprim/kit/*.tcl)

.PHONY: all layout netlists check test signoff pictures clean
.DELETE_ON_ERROR:

all: layout netlists check signoff

layout: $(NAMES:%=build/gds/%.gds)

netlists: $(NAMES:%=build/netlist/%.spice)

# Magic exits 0 after a script error, so the rule checks for its outputs.
build/gds/%.gds: cells/%.tcl $(PACKAGE) scripts/draw.tcl
	@rm -f $@ build/mag/$*.mag
	NAKPRIM_BUILD=build NAKPRIM_CELLS=$< $(MAGIC) scripts/draw.tcl > build/draw_$*.log 2>&1 || true
	@test -s $@ && test -s build/mag/$*.mag || { tail -n 5 build/draw_$*.log; echo "draw failed: $*"; exit 1; }

build/netlist/%.spice: cells/%.tcl $(PACKAGE) scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl build $<

check: layout netlists
	$(TCLSH) scripts/check.tcl build

test: netlists
	@$(TCLSH) tests/all.tcl

signoff: layout netlists
	signoff run signoff/primitives.toml

clean:
	rm -rf build spec

pictures: layout
	$(PYTHON_EXE) scripts/picture.py build/pictures $(NAMES:%=build/gds/%.gds)
