<!-- written by tclsh doc/datasheet.tcl from build/signoff/row/report.json, build/signoff/row/spec/table.md, build/signoff/row/spec/values.csv, signoff/row.toml, signoff/row.limits.toml and build/sizer/sizes.tcl -->
# lif_row

lif_row holds four lif_neuron cells, each fed by a static synapse that sinks a weighted current from the neuron's IIN. A synapse has legs of 1, 2, 4 and 8 unit currents, each an nfet_01v8 switch on its weight bit over repeated unit devices, mirrored from a unit diode of its own on IUNIT. The unit current is full scale over 15, 4.1 nA, so code 15 gives a neuron its full-scale input of 61.8 nA, and IUNIT carries four unit currents, 16.5 nA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | the four neurons' integrators, threshold chains, resets and SPIKE buffers, 1.8 V (1.62 V to 1.98 V) |
| VDDA | supply | the four converters and bias mirrors, same range as VDD |
| VSS | ground | substrate and ground |
| VREF | input | reference of the four summing nodes, 0.3 V |
| VTH | input | threshold of the four stage-1 comparators, 1.2 V |
| IBIAS | input | bias current sunk into the row, 10 nA for each neuron, 40 nA in all |
| IUNIT | input | unit current sunk into the row, one unit for each of the four synapses' diodes |
| S0W0 | input | weight bit 0 of neuron 0's synapse, at VDD to add 1 unit currents |
| S0W1 | input | weight bit 1 of neuron 0's synapse, at VDD to add 2 unit currents |
| S0W2 | input | weight bit 2 of neuron 0's synapse, at VDD to add 4 unit currents |
| S0W3 | input | weight bit 3 of neuron 0's synapse, at VDD to add 8 unit currents |
| S1W0 | input | weight bit 0 of neuron 1's synapse, at VDD to add 1 unit currents |
| S1W1 | input | weight bit 1 of neuron 1's synapse, at VDD to add 2 unit currents |
| S1W2 | input | weight bit 2 of neuron 1's synapse, at VDD to add 4 unit currents |
| S1W3 | input | weight bit 3 of neuron 1's synapse, at VDD to add 8 unit currents |
| S2W0 | input | weight bit 0 of neuron 2's synapse, at VDD to add 1 unit currents |
| S2W1 | input | weight bit 1 of neuron 2's synapse, at VDD to add 2 unit currents |
| S2W2 | input | weight bit 2 of neuron 2's synapse, at VDD to add 4 unit currents |
| S2W3 | input | weight bit 3 of neuron 2's synapse, at VDD to add 8 unit currents |
| S3W0 | input | weight bit 0 of neuron 3's synapse, at VDD to add 1 unit currents |
| S3W1 | input | weight bit 1 of neuron 3's synapse, at VDD to add 2 unit currents |
| S3W2 | input | weight bit 2 of neuron 3's synapse, at VDD to add 4 unit currents |
| S3W3 | input | weight bit 3 of neuron 3's synapse, at VDD to add 8 unit currents |
| SPIKE0 | output | neuron 0's spikes, as SPIKE of lif_neuron |
| SPIKE1 | output | neuron 1's spikes, as SPIKE of lif_neuron |
| SPIKE2 | output | neuron 2's spikes, as SPIKE of lif_neuron |
| SPIKE3 | output | neuron 3's spikes, as SPIKE of lif_neuron |

## Run

Every figure below comes from the sign-off run signoff 1.6c, configuration row, commit 7e0f140e7148 with 1 changed files (doc/datasheet.md), verdict OPEN, read from build/signoff/row/report.json, build/signoff/row/spec/table.md and build/signoff/row/spec/values.csv.

## Specification

Every row must hold at every corner. The figures are those of the sign-off run (signoff 1.6c, configuration row, commit 7e0f140e7148 with 1 changed files (doc/datasheet.md)) on the extracted layout. The worst figure is the least of a row's values for a lower limit and the greatest for an upper limit, picked from values.csv and checked against the run's table. A statistic over mismatch samples is taken from the run's table. A stretch row is printed and gates nothing.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate of each neuron at full weight and full-scale unit current, complete spikes only (row_rate_fs) | at least 1 MHz | 1.106 | MHz | fs_hot | 1.106 | 1.554 | met |
| rate against weight code 1 to 15, deviation from the best-fit line in % of the full-weight rate (weight_linearity) | at most 5 % | 0.9 | % | ss_cold | 0.638 | 0.9 | met |
| idle power of the four integrators, threshold chains and resets (row_idle_power) | at most 200 nW | 104.53 | nW | ff_hot | 13.151 | 104.53 | met |
| spikes of a neuron with weight 0 while its three neighbours fire at full scale (row_isolation) | at most 0 | 0 |  | tt | 0 | 0 | met |
| row area (row_area) | at most 2000 um2 | 4620.5 | um2 | the bounding box of lif_row | 4620.5 | 4620.5 | missed |
| spikes of the four neurons at weight 0 with full-scale unit current, over the idle window (row_idle_quiet) | at most 0 | 0 |  | tt | 0 | 0 | met |

The run's verdict is OPEN. Its checks and the items of each that did not pass are these.

| Check | Status | Items not passing |
|---|---|---|
| lock | pass | none |
| drc | pass | none |
| lvs | pass | none |
| pex | pass | none |
| lef | pass | none |
| spec | open | row_area |
| rebuilt | pass | none |
| goals | n/a | none |
| faults | pass | none |

Each item that is not met or not built stands below with its reason.

| Check | Item | Status | Reason |
|---|---|---|---|
| spec | row_area | fail | 4620.5 um2 against 2000 um2, four lif_neuron cells of 932.2 um2 side by side over their synapses (95.20 um by 48.53 um), so the row closes only with the neuron's own area row |

## Views

views/lif_row.sym and views/lif_row.lef are the committed symbol and LEF, which the sign-off run (signoff 1.6c, configuration row, commit 7e0f140e7148 with 1 changed files (doc/datasheet.md)) compared with the ones just built and with the layout (lef pass, rebuilt pass).

| Pin | Symbol direction | LEF direction | LEF use |
|---|---|---|---|
| VDD | in | INOUT | POWER |
| VDDA | in | INOUT | POWER |
| VSS | in | INOUT | GROUND |
| VREF | in | INPUT | SIGNAL |
| VTH | in | INPUT | SIGNAL |
| IBIAS | in | INPUT | SIGNAL |
| IUNIT | in | INPUT | SIGNAL |
| S0W0 | in | INPUT | SIGNAL |
| S0W1 | in | INPUT | SIGNAL |
| S0W2 | in | INPUT | SIGNAL |
| S0W3 | in | INPUT | SIGNAL |
| S1W0 | in | INPUT | SIGNAL |
| S1W1 | in | INPUT | SIGNAL |
| S1W2 | in | INPUT | SIGNAL |
| S1W3 | in | INPUT | SIGNAL |
| S2W0 | in | INPUT | SIGNAL |
| S2W1 | in | INPUT | SIGNAL |
| S2W2 | in | INPUT | SIGNAL |
| S2W3 | in | INPUT | SIGNAL |
| S3W0 | in | INPUT | SIGNAL |
| S3W1 | in | INPUT | SIGNAL |
| S3W2 | in | INPUT | SIGNAL |
| S3W3 | in | INPUT | SIGNAL |
| SPIKE0 | out | OUTPUT | SIGNAL |
| SPIKE1 | out | OUTPUT | SIGNAL |
| SPIKE2 | out | OUTPUT | SIGNAL |
| SPIKE3 | out | OUTPUT | SIGNAL |

The LEF gives lif_row as 95.200 µm by 48.535 µm.

## Synapse

| Device | W | (µm) | L | (µm) | Count |
|---|---|---|---|---|---|
| unit and diode | 1.48 | 2 | 16 for each synapse |
| switch of leg k | 0.42 × 2^k | 0.5 | 4 for each synapse |
