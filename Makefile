# nakprim build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh
WORKERS ?= 2
PYTHON_EXE ?= python3

CELLS := $(sort $(wildcard cells/*.tcl))
NAMES := $(notdir $(basename $(CELLS)))
OPAMP_PARTS := $(filter opamp_%,$(NAMES))
BLOCKS := nakprim_opamp
PACKAGE := $(wildcard nakprim/*.tcl nakprim/kit/*.tcl)

.PHONY: all cells layout netlists lef pex check test signoff sizing crossings mc va macromodel fixtures pictures datasheet clean FORCE
.DELETE_ON_ERROR:

all: layout netlists lef pex check signoff va datasheet

cells: $(NAMES:%=build/gds/%.gds)

layout: cells $(BLOCKS:%=build/gds/%.gds)

netlists: $(NAMES:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)

lef: $(NAMES:%=build/lef/%.lef) $(BLOCKS:%=build/lef/%.lef)

pex: $(BLOCKS:%=build/pex/%.spice)

# Magic exits 0 after a script error, so the rule checks for its outputs.
build/gds/%.gds: cells/%.tcl $(PACKAGE) scripts/draw.tcl
	@mkdir -p build
	@rm -f $@ build/mag/$*.mag
	NAKPRIM_BUILD=build NAKPRIM_CELLS=$< $(MAGIC) scripts/draw.tcl > build/draw_$*.log 2>&1 || true
	@test -s $@ && test -s build/mag/$*.mag || { tail -n 5 build/draw_$*.log; echo "draw failed: $*"; exit 1; }

# The GDS rule writes the .mag too
$(NAMES:%=build/mag/%.mag) $(BLOCKS:%=build/mag/%.mag): build/mag/%.mag: build/gds/%.gds ;

# The op-amp is assembled from its parts' layouts. Magic writes the whole
# hierarchy, and gds_top.py keeps the top cell alone with its references.
build/gds/nakprim_opamp.gds: blocks/opamp/layout.tcl blocks/opamp/placement.tcl $(PACKAGE) scripts/gds_top.py \
		$(OPAMP_PARTS:%=build/gds/%.gds)
	@rm -f $@ build/mag/nakprim_opamp.mag build/gds/nakprim_opamp.full.gds
	NAKPRIM_BUILD=build $(MAGIC) blocks/opamp/layout.tcl > build/draw_nakprim_opamp.log 2>&1 || true
	@test -s build/gds/nakprim_opamp.full.gds && test -s build/mag/nakprim_opamp.mag || { tail -n 20 build/draw_nakprim_opamp.log; echo "draw failed: nakprim_opamp"; exit 1; }
	$(PYTHON_EXE) scripts/gds_top.py build/gds/nakprim_opamp.full.gds nakprim_opamp $@
	@rm -f build/gds/nakprim_opamp.full.gds

# The script fails on a layout it can't read, and the output is checked as for the GDS.
build/lef/%.lef: build/mag/%.mag scripts/lef.tcl
	@rm -f $@
	NAKPRIM_BUILD=build NAKPRIM_LAYOUTS=$< $(MAGIC) scripts/lef.tcl > build/lef_$*.log 2>&1 || { tail -n 5 build/lef_$*.log; echo "lef failed: $*"; exit 1; }
	@test -s $@ || { tail -n 5 build/lef_$*.log; echo "lef failed: $*"; exit 1; }

# signoff's R+C extraction, with the wiring inside VDD and VSS dropped. The
# supplies carry a few uA, and their thousands of resistors made every ac run
# several times slower without moving its figures by 1 %. The flat netlist stays
# in build/extracted beside signoff's own, and build/pex gets it split into parts
# under 50 KB with a top file that includes them.
build/pex/%.spice: build/mag/%.mag build/lef/%.lef scripts/join_supplies.tcl scripts/split_netlist.tcl
	@mkdir -p build/pex
	@rm -f build/extracted/$*.spice build/extracted/$*.joined.spice $@ build/pex/$*_devices_*.spice build/pex/$*_wiring_*.spice
	signoff extract signoff/$(subst nakprim_,,$*).toml $* -D pex=
	$(TCLSH) scripts/join_supplies.tcl build/extracted/$*.spice build/extracted/$*.joined.spice VDD VSS
	$(TCLSH) scripts/split_netlist.tcl build/extracted/$*.joined.spice build/pex

build/netlist/%.spice: cells/%.tcl $(PACKAGE) scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl build $<

# A block's symbol netlist holds its ports alone
build/netlist/nakprim_opamp.spice: blocks/opamp/nakprim_opamp.spice scripts/symbol.tcl
	@mkdir -p build/netlist
	$(TCLSH) scripts/symbol.tcl $< nakprim_opamp $@

# make check reads build/pex but does not build it, so run make pex first. The
# primitives' fault ring_segment_deleted runs make check in a copy, where an
# extraction of the faulted layout would only add time.
check: layout netlists lef
	$(TCLSH) scripts/check.tcl build

test: netlists
	@$(TCLSH) tests/all.tcl

signoff: layout netlists lef pex
	signoff run signoff/primitives.toml
	signoff run signoff/opamp.toml

# The sizing report and the studies take a few minutes of ngspice on every core given.
sizing:
	$(TCLSH) blocks/opamp/sizing.tcl -workers $(WORKERS)
	$(TCLSH) doc/studies/fault_variants.tcl

# The crossing study, outside CI: the benches at every crossing of process, passives,
# temperature and supply, on the extracted netlists, a few minutes on WORKERS cores.
crossings: cells netlists pex
	$(TCLSH) doc/studies/crossings.tcl -workers $(WORKERS)

# Mismatch study of the extracted op-amp, outside CI
N ?= 500
BENCH ?= offset
CORNER ?= tt
TEMP ?=
VDD ?=

mc:
	$(TCLSH) doc/studies/mc.tcl -bench '$(BENCH)' -samples '$(N)' -workers '$(WORKERS)' -corner '$(CORNER)' \
		$(if $(TEMP),-temp '$(TEMP)') $(if $(VDD),-vdd '$(VDD)')

# The op-amp's macromodel, compiled for ngspice's OSDI
# The rule fails when openvaf fails and also when it leaves no model.
va: build/osdi/nakprim_opamp.osdi

build/osdi/nakprim_opamp.osdi: veriloga/nakprim_opamp.va veriloga/nakprim_opamp_params.va
	@mkdir -p build/osdi
	@rm -f $@
	openvaf veriloga/nakprim_opamp.va -o $@
	@test -s $@ || { echo "openvaf left no model: $@"; exit 1; }

# The macromodel's parameters, fitted to the extracted op-amp at tt, 27 C, 0.9 V,
# outside CI, about a minute on three cores.
macromodel: pex
	$(TCLSH) blocks/opamp/macromodel.tcl -workers $(WORKERS)

# The paper's comparison table, copied from the shared reference copy
fixtures:
	bash tests/fixtures/copy_table.sh

clean:
	rm -rf build spec

# Every GDS is read into one layout, so each cell that a drawn cell refers to must be in the list.
PICTURED := $(NAMES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)

pictures: $(PICTURED) scripts/picture.py
	@rm -rf build/pictures
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/picture.py build/pictures $(PICTURED)

# Datasheet of the op-amp from the last signoff run of signoff/opamp.toml, which it
# never runs itself. It runs the range bench, which no row uses, through signoff sim.
PLOT_PYTHON ?= /usr/bin/python3
RANGE_JOBS ?= $(WORKERS)
RANGE_TEMPS ?= -40,27,85
RANGE_VDDS ?= 0.81,0.9,0.99
RANGE_COMMAND = signoff sim blocks/opamp/datasheet.toml range -j $(RANGE_JOBS) --at temp=$(RANGE_TEMPS) --at vdd=$(RANGE_VDDS) --out build/range

# The command is kept in a file that changes only with it, so that a new grid runs the bench again.
build/datasheet/range.cmd: FORCE
	@mkdir -p build/datasheet
	@echo '$(RANGE_COMMAND)' | cmp -s - $@ || echo '$(RANGE_COMMAND)' > $@

build/datasheet/range.log: build/datasheet/range.cmd build/pex/nakprim_opamp.spice benches/range.sp \
		blocks/opamp/datasheet.toml signoff/opamp.toml signoff/opamp.limits.toml
	@rm -rf build/range $@ $@.part
	@{ echo "command: $(RANGE_COMMAND)"; echo "version: $$(signoff --version)"; \
		echo "commit: $$(git rev-parse --short HEAD)"; \
		echo "tree: $$(test -z "$$(git status --porcelain)" && echo clean || echo uncommitted changes)"; } > $@.part
	$(RANGE_COMMAND) >> $@.part 2>&1 || { tail -n 5 $@.part; echo "range bench failed, see $@.part"; exit 1; }
	@mv $@.part $@

datasheet: build/datasheet/range.log pictures
	@rm -f build/datasheet/nakprim_opamp.md
	$(PLOT_PYTHON) scripts/datasheet.py --run build/signoff/opamp --range-log build/datasheet/range.log \
		--picture build/pictures/nakprim_opamp.png --study doc/studies/offset_mc.md --out build/datasheet
