# circuit-rate-sizer

circuit-rate-sizer sizes a fast leaky integrate-and-fire neuron on SKY130 1.8 V devices from a target firing-rate curve. The neuron converts its summed input current into a membrane current through a regulated-cascode input, a pfet copy and a stack of diode-connected nfet_01v8_lvt devices, whose voltage drives an integrator stack of the same height, so that the membrane current follows the input over every corner. The membrane (MEM) falls from VDD at I/C until a referenced comparator against the VTH pin fires the threshold chain, and a one-shot resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The tool is written in Tcl and runs under tclsh. It writes the neuron's SPICE, tiles its Magic leaf cells into the layout `lif_neuron`, and the sign-off command judges what was built.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | integrator, threshold chain, reset and SPIKE buffer, 1.62 V to 1.98 V |
| VDDA | supply | converter and bias mirrors, same range |
| VSS | ground | substrate and ground |
| IIN | input | summing node of the synapse currents, held at VREF, current drawn out of the pin |
| VREF | input | voltage of the summing node, 0.3 V |
| VTH | input | threshold of stage 1, 1.2 V |
| IBIAS | input | bias current sunk into the neuron, 10 nA |
| SPIKE | output | one rail-to-rail pulse for each spike, into at most 100 fF, at least 0.4 ns wide at half of VDD |

## Use

    make          # netlists and layout of the neuron from sizer/sizes/first_cut.tcl into build/
    make test     # unit tests of the tool and of the project's measurements

`make SIZES=path` builds another sizes file. `tclsh sizer/rate-sizer.tcl netlist SIZES -o FOLDER` writes the netlists alone.

## Tools

The project needs tclsh 8.6 with tcllib, GNU make, patch, Magic 8.3, Netgen, ngspice, KLayout, the sky130A kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command of this machine. `.ci/run` installs the Debian packages that are missing.

`signoff run signoff/neuron.toml` checks DRC, LVS and extraction of the layout and runs every bench of the specification on the extracted netlist at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure and item of the specification not met or not built yet.

## Files

| Folder | Contents |
|---|---|
| sizer/ | the Tcl tool, its sizes and target files |
| cells/ | Magic Tcl scripts that draw the leaf cells |
| layout/ | drawing library and the tiling script |
| benches/ | ngspice decks for signoff and their spike counting |
| signoff/ | configurations, copies of the locked limits, pending list |
| doc/ | design review and reports |
| tests/ | unit tests, own cases, fixtures and faults |
