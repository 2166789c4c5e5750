# circuit-rate-sizer

circuit-rate-sizer sizes a fast leaky integrate-and-fire neuron on SKY130 1.8 V devices from a target firing-rate curve. The neuron converts its summed input current into a membrane current through a regulated-cascode input, a pfet copy and a stack of diode-connected nfet_01v8_lvt devices, whose voltage drives an integrator stack of the same height, so that the membrane current follows the input over every corner. The membrane (MEM) falls from VDD at I/C until a referenced comparator against the VTH pin fires the threshold chain, and a one-shot resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The tool is written in Tcl and runs under tclsh. It writes the neuron's SPICE, draws the layout `lif_neuron` in Magic as three bands of transistor rows from the same sizes, and the sign-off command judges what was built.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | integrator, threshold chain, reset and SPIKE buffer, 1.62 V to 1.98 V |
| VDDA | supply | converter and bias mirrors, same range |
| VSS | ground | substrate and ground |
| IIN | input | summing node of the synapse currents, held a few tens of millivolts below VREF by the input OTA's mirror skew, current drawn out of the pin |
| VREF | input | reference of the summing node, 0.3 V |
| VTH | input | threshold of stage 1, 1.2 V |
| IBIAS | input | bias current sunk into the neuron, 10 nA |
| SPIKE | output | one rail-to-rail pulse for each spike, into at most 100 fF, at least 0.4 ns wide at half of VDD |

The same sizes and drawing build `lif_row`, four lif_neuron cells each fed by a static synapse of four binary-weighted legs (1, 2, 4 and 8 unit currents) that sink current from its neuron's IIN. Each synapse mirrors its legs from a unit diode of its own on IUNIT, and the unit current is full scale over 15.

| Pin | Direction | Description |
|---|---|---|
| VDD, VDDA, VSS | supply, ground | as for lif_neuron, shared by the four neurons |
| VREF, VTH | input | as for lif_neuron, shared |
| IBIAS | input | bias current sunk into the row, 10 nA for each neuron, 40 nA in all |
| IUNIT | input | four unit currents sunk into the row, one for each synapse's diode |
| S0W0 to S3W3 | input | weight bit k of neuron n's synapse as SnWk, at VDD to add 2^k unit currents |
| SPIKE0 to SPIKE3 | output | each neuron's SPIKE |

## Use

    make          # sizes, netlists, layout, rate prediction, hand-over views and Verilog-A model, from sizer/targets/neuron.tcl into build/
    make test     # the input loop, shield and symbol checks and the unit tests of the tool and of the project's measurements

`make` runs the tool in six steps, each of which can be run alone, and compiles the Verilog-A model:

| Command | Reads | Writes |
|---|---|---|
| `tclsh sizer/rate-sizer.tcl characterise TARGET -o build/sizer -j JOBS` | target file, kit models | ngspice control scripts under build/sizer/characterise/ and their fits in build/sizer/characterisation.tcl |
| `tclsh sizer/rate-sizer.tcl size TARGET CHARACTERISATION -o build/sizer` | target, characterisation | build/sizer/sizes.tcl and the headroom table in build/sizer/size.txt, or an error on a negative margin |
| `tclsh sizer/rate-sizer.tcl netlist SIZES -o build/spice` | sizes | SPICE of each leaf cell, of lif_neuron, of the synapse lif_synapse and of the row lif_row |
| `tclsh sizer/rate-sizer.tcl tile SIZES -o build/magic` | sizes | the Magic script that draws the three bands into build/gds/lif_neuron.gds, or stops where a size makes a band overflow the floor plan's frame |
| `tclsh sizer/rate-sizer.tcl predict SIZES CHARACTERISATION -o build/sizer` | sizes, characterisation | build/sizer/predict.tcl, the rate at 10%, 50% and 100% of full scale at every corner |
| `tclsh sizer/rate-sizer.tcl model PREDICTION CHARACTERISATION -o build/models` | prediction, characterisation | build/models/lif_neuron_params.spice, one .model card of the Verilog-A model for each corner |

The target file gives the rate at full scale at the slowest corner, the input range, the supply, the corners, the floor of MEM's capacitance and every device size that the designer fixes. The tool computes the predistortion stack height N, the MIM, the reset fingers, the full-scale current, and the unit current and unit width of the row's synapses. `make netlist layout SIZES=tests/cases/first_cut.tcl` writes the first cut's SPICE, and the layout step stops on it, because its threshold band of 38.8 µm is longer than the 24 µm frame of the three-band floor plan.

## Views

The symbol and LEF views of lif_neuron and lif_row are built from the netlist and the layout, and copies are committed under views/ for use outside the project.

| View | Built by | Written to | Committed as |
|---|---|---|---|
| xschem symbol | `make views`, `tclsh views/symbol.tcl SPICE CELL -o FOLDER` from the .subckt line of the cell's netlist | build/views/CELL.sym | views/CELL.sym |
| LEF | `make views`, layout/lef.tcl under Magic from the cell's GDS | build/lef/CELL.lef | views/CELL.lef |

Each symbol has the cell's pins in the order of its .subckt line, with SPIKE and SPIKE0 to SPIKE3 as outputs (`dir=out`) and every supply and input as `dir=in`. It is a subcircuit symbol with `spice_primitive=true`, so xschem writes only the instance line `x1 ... lif_neuron` and no empty subcircuit of its own. To place the neuron, add views/ to XSCHEM_LIBRARY_PATH and include build/spice/lif_neuron.spice (or lif_row.spice) in the schematic's netlist, for example from a code block. The symbol names no netlist file (it has no `spice_sym_def`), so the schematic chooses which build of the cell it includes.

The LEF is Magic's `lef write` of the cell read back from its GDS, with the ports that the tile script labels in the top cell. The script gives each pin the direction and use of the views' table in views/views.tcl: VDD and VDDA are INOUT and POWER, VSS is INOUT and GROUND, SPIKE pins are OUTPUT and every other pin is INPUT. It stops, and leaves no LEF, where a labelled port and the netlist's ports differ or where the written LEF does not read back whole. Magic writes no date into the LEF, so the only line that the script adds is the first, which names the script and the GDS.

`make check-symbol`, part of `make test`, netlists the one-instance schematics tests/cases/views/lif_neuron.sch and lif_row.sch with xschem in batch against the committed symbols and compares the instance line with the .subckt line of build/spice. It fails on an xschem error (a missing symbol, or an output pin that drives nothing), on a pin out of order and on a pin whose direction differs from the table. `signoff run signoff/neuron.toml` compares views/lif_neuron.lef and views/lif_neuron.sym with the ones just built ([[rebuilt]]) and checks the committed LEF against the layout (lef). After a change that moves them, copy build/views/*.sym and build/lef/*.lef into views/ and commit them.

## Verilog-A model

models/lif_neuron.va is a behavioural model of lif_neuron with the same ports in the same order. `make model` compiles it with OpenVAF into build/models/lif_neuron.osdi and writes build/models/lif_neuron_params.spice, which holds one card for each corner, lif_neuron_tt to lif_neuron_fs_hot. A deck loads the compiled model with `pre_osdi` in its control block, includes the parameter file and places the model as an N device with the card of its corner:

    .include build/models/lif_neuron_params.spice
    N1 vdd vdda 0 iin vref vth ibias spike lif_neuron_tt
    CSPIKE spike 0 100f
    .control
    pre_osdi build/models/lif_neuron.osdi
    tran 1n 10u
    .endc

The membrane is the instance's internal node, v(n1#mem). The operating point holds it at the top of its swing, so no .ic is needed. The card alone sets the rate. It does not follow the deck's temperature or VDD, nor the voltage on VTH, which moves the threshold and the reset level together. doc/reports/model.md gives the equations, the source of each parameter and the model's agreement with the extracted neuron.

## Tools

The project needs tclsh 8.6 with tcllib, GNU make, patch, Magic 8.3, Netgen, ngspice 45, OpenVAF, KLayout, xschem 3.4, the sky130A kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command of this machine. `.ci/run` installs the Debian packages that are missing and stops with a message where OpenVAF is missing, which Debian does not package.

The project's own checks run beside signoff: `make check-loop` (phase margin with an ideal source and with the synapse at weight codes 1, 8 and 15, and the input step, part of `make test`), `make check-shield` (the supply cover over every piece of MEM, part of `make test`), `make lifcheck` (hold runs of the extracted neuron at every corner, then the rate bracket from the C_mem and membrane current that they measure, after a signoff run) and `make datasheet`, which writes doc/datasheet.md from the last signoff run and the tool's outputs.

`signoff run signoff/neuron.toml` and `signoff run signoff/row.toml` check DRC, LVS and extraction of each layout and run every bench of its specification on the extracted netlist at every corner. `.ci/run` runs both after `make` and `make test`, and fails when either fails. `make datasheet` writes doc/row.md from the row's run beside doc/datasheet.md. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure and item of the specification not met or not built yet.

## Files

| Folder | Contents |
|---|---|
| sizer/ | the Tcl tool, its sizes and target files |
| cells/ | the rows of each band and the drawing of its MIM |
| layout/ | drawing library, row engine, floor plan, the tiling script and the LEF script |
| views/ | the symbol generator and check, the views' table of pin directions, and the committed symbols and LEFs |
| benches/ | ngspice decks for signoff and their spike counting |
| models/ | the Verilog-A model |
| signoff/ | configurations, copies of the locked limits, pending list |
| doc/ | design review and reports |
| tests/ | unit tests, own cases, fixtures and faults |
