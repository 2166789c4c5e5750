TARGET ?= sizer/targets/neuron.tcl
SIZES ?= build/sizer/sizes.tcl
JOBS ?= $(shell nproc)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh
SIZER = $(TCLSH) sizer/rate-sizer.tcl
OPENVAF ?= openvaf
export PDK_ROOT ?= /opt/pdk

CORNERS = tt ss_cold ff_hot fs_cold sf_cold fs_hot
HOLDS = $(patsubst %,build/lifcheck/%/hold.txt,$(CORNERS))
LEAVES = lif_stack_unit lif_integrator lif_threshold lif_converter
SPICE = $(patsubst %,build/spice/%.spice,$(LEAVES) lif_neuron lif_synapse lif_row)
VIEW_CELLS = lif_neuron lif_row
VIEWS = $(patsubst %,build/views/%.sym,$(VIEW_CELLS)) $(patsubst %,build/lef/%.lef,$(VIEW_CELLS))
PROBE_SCRIPTS = layout/draw.tcl layout/rows.tcl layout/floorplan.tcl layout/neuron.tcl
LAYOUT_SCRIPTS = $(PROBE_SCRIPTS) layout/tile.tcl
MODEL = build/models/lif_neuron_params.spice build/models/lif_neuron.osdi
CHARACTERISE = $(TARGET) sizer/rate-sizer.tcl sizer/lib/characterise.tcl sizer/lib/characterisation.tcl sizer/lib/fit.tcl sizer/lib/numbers.tcl \
	sizer/lib/netlist.tcl sizer/lib/sizes.tcl sizer/lib/target.tcl sizer/lib/corners.tcl $(wildcard sizer/decks/*) \
	benches/spikes.tcl $(PROBE_SCRIPTS) $(wildcard cells/*.tcl)

.PHONY: all characterise size netlist layout predict views model extract check-loop check-shield check-symbol lifcheck datasheet test signoff clean

all: netlist layout predict views model

characterise: build/sizer/characterisation.tcl
size: build/sizer/sizes.tcl
netlist: $(SPICE)
layout: build/gds/lif_neuron.gds
predict: build/sizer/predict.tcl
views: $(VIEWS)
model: $(MODEL)
extract: build/extracted/lif_neuron.spice

build/sizer/characterisation.tcl: $(CHARACTERISE)
	$(SIZER) characterise $(TARGET) -o build/sizer -j $(JOBS)

build/sizer/sizes.tcl: build/sizer/characterisation.tcl sizer/lib/size.tcl
	$(SIZER) size $(TARGET) build/sizer/characterisation.tcl -o build/sizer

$(SPICE) &: $(SIZES) sizer/rate-sizer.tcl sizer/lib/netlist.tcl sizer/lib/sizes.tcl
	$(SIZER) netlist $(SIZES) -o build/spice

build/magic/tile_lif_neuron.tcl: $(SIZES) sizer/rate-sizer.tcl
	$(SIZER) tile $(SIZES) -o build/magic

build/gds/lif_neuron.gds build/gds/lif_row.gds &: build/magic/tile_lif_neuron.tcl $(LAYOUT_SCRIPTS) $(wildcard cells/*.tcl) sizer/lib/sizes.tcl sizer/lib/netlist.tcl
	mkdir -p build/gds
	$(MAGIC) build/magic/tile_lif_neuron.tcl > build/magic/tile.log 2>&1 || { tail -30 build/magic/tile.log; exit 1; }
	test -s build/gds/lif_neuron.gds
	test -s build/gds/lif_row.gds

build/views/%.sym: build/spice/%.spice views/symbol.tcl views/views.tcl
	$(TCLSH) views/symbol.tcl $< $* -o build/views

# magic exits 0 when a script stops on an error, so the LEF is removed first and must be written again
build/lef/%.lef: build/gds/%.gds build/spice/%.spice layout/lef.tcl views/views.tcl
	mkdir -p build/lef
	rm -f $@
	LEF_CELL=$* $(MAGIC) layout/lef.tcl < /dev/null > build/lef/$*.log 2>&1; grep '^lef:' build/lef/$*.log
	test -s $@

build/sizer/predict.tcl: $(SIZES) build/sizer/characterisation.tcl sizer/lib/predict.tcl sizer/lib/size.tcl
	$(SIZER) predict $(SIZES) build/sizer/characterisation.tcl -o build/sizer

build/models/lif_neuron_params.spice: build/sizer/predict.tcl build/sizer/characterisation.tcl sizer/rate-sizer.tcl \
		sizer/lib/model.tcl sizer/lib/predict.tcl sizer/lib/size.tcl sizer/lib/characterisation.tcl
	$(SIZER) model build/sizer/predict.tcl build/sizer/characterisation.tcl -o build/models

# openvaf's default target is the host's own processor
build/models/lif_neuron.osdi: models/lif_neuron.va
	mkdir -p build/models
	$(OPENVAF) --target_cpu generic models/lif_neuron.va -o $@

build/extracted/lif_neuron.spice: build/gds/lif_neuron.gds $(SPICE)
	signoff extract signoff/neuron.toml lif_neuron

check-loop: netlist extract
	$(TCLSH) benches/study/loopcheck.tcl

# magic exits 0 when a script stops on an error, so only a last line of PASS passes
check-shield: layout
	mkdir -p build/shield
	$(MAGIC) layout/check_shield.tcl < /dev/null > build/shield/check.log 2>&1; status=$$?; \
		grep '^shield:' build/shield/check.log; \
		test $$status -eq 0 && test "$$(grep '^shield:' build/shield/check.log | tail -1)" = "shield: PASS"

check-symbol: netlist
	$(TCLSH) views/check_symbol.tcl tests/cases/views/lif_neuron.sch views build/spice/lif_neuron.spice lif_neuron -o build/views/check/lif_neuron
	$(TCLSH) views/check_symbol.tcl tests/cases/views/lif_row.sch views build/spice/lif_row.spice lif_row -o build/views/check/lif_row

$(HOLDS) &: build/extracted/lif_neuron.spice build/signoff/neuron/spec/values.csv build/sizer/predict.tcl \
		checks/hold.tcl checks/hold.sp checks/lifcheck.tcl sizer/lib/corners.tcl
	$(TCLSH) checks/hold.tcl

lifcheck: extract $(HOLDS)
	$(TCLSH) checks/lifcheck.tcl

datasheet:
	$(TCLSH) doc/datasheet.tcl build/signoff/neuron build/sizer doc/datasheet.md
	$(TCLSH) doc/datasheet.tcl build/signoff/row build/sizer doc/row.md

test: check-loop check-shield check-symbol
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/neuron.toml

clean:
	rm -rf build
