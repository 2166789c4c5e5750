include = "tests/cases/datasheet/neuron.limits.toml"
name = "neuron"

[library]
cells = ["lif_neuron"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "lif_neuron"
ports = "VDD VDDA VSS IIN VREF VTH IBIAS SPIKE"

[[bench]]
name = "rate"
command = "tclsh benches/rates.tcl rate"
cell = "lif_neuron"

[[bench]]
name = "linearity"
command = "tclsh benches/rates.tcl linearity"
cell = "lif_neuron"

[[bench]]
name = "accuracy"
command = "tclsh benches/rates.tcl accuracy"
cell = "lif_neuron"

[[bench]]
name = "idle"
deck = "benches/idle.sp"
cell = "lif_neuron"
post = "tclsh benches/spikes.tcl idle"

[[bench]]
name = "powerup"
command = "tclsh benches/rates.tcl powerup"
cell = "lif_neuron"

[[spec]]
name = "powerup"
figure = "powerup.powerup_spikes"
min = 2
cell = "lif_neuron"
about = "complete spikes after the supplies ramp from 0 V with MEM at 0 V and full-scale input"

[[spec]]
name = "leak_at_threshold"
figure = "idle.leak_pa"
min = 1
unit = "pA"
cell = "lif_neuron"
about = "net current into MEM held at the nominal V_TH with zero input, positive toward VDD"

[[fault]]
name = "reset_min_width"
patch = "tests/faults/reset_min_width.patch"
build = "make"
fails = "spec:rate_fs"

[[fault]]
name = "stack_cut_linearity"
patch = "tests/faults/stack_cut.patch"
build = "make"
fails = "spec:linearity"

[[fault]]
name = "stack_cut_rate"
patch = "tests/faults/stack_cut.patch"
build = "make"
fails = "spec:rate_fs"

[[fault]]
name = "mem_short"
patch = "tests/faults/mem_short.patch"
build = "make"
fails = "lvs"

[[fault]]
name = "mim_spacing"
patch = "tests/faults/mim_spacing.patch"
build = "make"
fails = "drc"
