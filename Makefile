SIZES ?= sizer/sizes/first_cut.tcl
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk

LEAVES = lif_stack_unit lif_integrator lif_reset_unit lif_threshold lif_converter
SPICE = $(patsubst %,build/spice/%.spice,$(LEAVES) lif_neuron)

.PHONY: all netlist layout extract check-loop test signoff clean

all: netlist layout

netlist: $(SPICE)

$(SPICE) &: $(SIZES) sizer/rate-sizer.tcl $(wildcard sizer/lib/*.tcl)
	$(TCLSH) sizer/rate-sizer.tcl netlist $(SIZES) -o build/spice

layout: build/gds/lif_neuron.gds

build/gds/lif_neuron.gds: $(SIZES) layout/tile.tcl layout/draw.tcl $(wildcard cells/*.tcl) sizer/lib/sizes.tcl
	mkdir -p build/gds build/magic
	SIZES=$(SIZES) $(MAGIC) layout/tile.tcl > build/magic/tile.log 2>&1 || { tail -30 build/magic/tile.log; exit 1; }
	test -s $@

extract: build/extracted/lif_neuron.spice

build/extracted/lif_neuron.spice: build/gds/lif_neuron.gds $(SPICE)
	signoff extract signoff/neuron.toml lif_neuron

check-loop: netlist extract
	$(TCLSH) benches/study/loopcheck.tcl

test: check-loop
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/neuron.toml

clean:
	rm -rf build
