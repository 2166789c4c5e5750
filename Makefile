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
PROBE_SCRIPTS = layout/draw.tcl layout/rows.tcl layout/floorplan.tcl layout/neuron.tcl
LAYOUT_SCRIPTS = $(PROBE_SCRIPTS) layout/tile.tcl
MODEL = build/models/lif_neuron_params.spice build/models/lif_neuron.osdi
CHARACTERISE = $(TARGET) sizer/rate-sizer.tcl sizer/lib/characterise.tcl sizer/lib/characterisation.tcl sizer/lib/fit.tcl sizer/lib/numbers.tcl \
	sizer/lib/netlist.tcl sizer/lib/sizes.tcl sizer/lib/target.tcl sizer/lib/corners.tcl $(wildcard sizer/decks/*) \
	benches/spikes.tcl $(PROBE_SCRIPTS) $(wildcard cells/*.tcl)

.PHONY: all characterise size netlist layout predict model extract check-loop check-shield lifcheck datasheet test signoff clean

all: netlist layout predict model

characterise: build/sizer/characterisation.tcl
size: build/sizer/sizes.tcl
netlist: $(SPICE)
layout: build/gds/lif_neuron.gds
predict: build/sizer/predict.tcl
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

build/gds/lif_neuron.gds: build/magic/tile_lif_neuron.tcl $(LAYOUT_SCRIPTS) $(wildcard cells/*.tcl) sizer/lib/sizes.tcl sizer/lib/netlist.tcl
	mkdir -p build/gds
	$(MAGIC) build/magic/tile_lif_neuron.tcl > build/magic/tile.log 2>&1 || { tail -30 build/magic/tile.log; exit 1; }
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

$(HOLDS) &: build/extracted/lif_neuron.spice build/signoff/neuron/spec/values.csv build/sizer/predict.tcl \
		checks/hold.tcl checks/hold.sp checks/lifcheck.tcl sizer/lib/corners.tcl
	$(TCLSH) checks/hold.tcl

lifcheck: extract $(HOLDS)
	$(TCLSH) checks/lifcheck.tcl

datasheet:
	$(TCLSH) doc/datasheet.tcl build/signoff/neuron build/sizer doc/datasheet.md
	$(TCLSH) doc/datasheet.tcl build/signoff/row build/sizer doc/row.md

test: check-loop check-shield
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/neuron.toml

clean:
	rm -rf build
