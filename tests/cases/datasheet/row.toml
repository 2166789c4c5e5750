include = "tests/cases/datasheet/row.limits.toml"
name = "row"

[library]
cells = ["lif_row"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "lif_row"
lef = ["views/lif_row.lef"]
ports = "VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3 S3W0 S3W1 S3W2 S3W3 SPIKE0 SPIKE1 SPIKE2 SPIKE3"

[[bench]]
name = "rowrate"
command = "tclsh benches/row.tcl rowrate"
cell = "lif_row"

[[bench]]
name = "weights"
command = "tclsh benches/row.tcl weights"
cell = "lif_row"

[[bench]]
name = "rowidle"
command = "tclsh benches/row.tcl rowidle"
cell = "lif_row"

[[bench]]
name = "rowiso"
command = "tclsh benches/row.tcl rowiso"
cell = "lif_row"

[[spec]]
name = "row_idle_quiet"
figure = "rowidle.idle_spikes"
max = 0
cell = "lif_row"
about = "spikes of the four neurons at weight 0 with full-scale unit current, over the idle window"

[[fault]]
name = "weight_leg_swapped"
patch = "tests/faults/weight_leg_swapped.patch"
build = "make JOBS=3"
fails = "spec:weight_linearity"

[[rebuilt]]
committed = "views/lif_row.lef"
built = "build/lef/lif_row.lef"

[[rebuilt]]
committed = "views/lif_row.sym"
built = "build/views/lif_row.sym"

