<!-- written by tclsh doc/datasheet.tcl from build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md, build/signoff/neuron/spec/values.csv, the linearity waveforms under build/signoff/neuron/spec, signoff/neuron.toml, signoff/neuron.limits.toml, build/sizer/characterisation.tcl, build/sizer/sizes.tcl, build/sizer/size.txt, build/sizer/predict.tcl and build/sizer/provisional.tcl -->
# lif_neuron

lif_neuron is a leaky integrate-and-fire neuron on SKY130 1.8 V devices. Its input current is summed at IIN, which a regulated cascode holds at VREF, and a pfet copy carries it into a stack of N = 3 diode-connected nfet_01v8_lvt devices. The stack's voltage drives an integrator stack of M = 3 such devices, so that the two stacks form a translinear loop and the membrane current follows the input at every corner.

The membrane MEM falls from VDD until a comparator against VTH fires the threshold chain. A one-shot then resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The firing rate rises in proportion to the input up to the full scale of 65.5 nA.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | integrator, threshold chain, reset and SPIKE buffer, 1.8 V (1.62 V to 1.98 V) |
| VDDA | supply | converter and bias mirrors, same range as VDD |
| VSS | ground | substrate and ground |
| IIN | input | summing node of the synapse currents, held at VREF, current drawn out of the pin |
| VREF | input | voltage of the summing node, 0.3 V |
| VTH | input | threshold of stage 1, 1.2 V |
| IBIAS | input | bias current sunk into the neuron, 10 nA |
| SPIKE | output | one rail-to-rail pulse for each spike, into at most 100 fF, at least 0.4 ns wide at half of VDD |

MEM and PD are labelled in the layout's top cell so that benches can probe them.

## Runs

Each figure below names the run that made it. A run is named by the signoff version and the commit of the sources that were built, which a fresh build of that commit reproduces. The GDS itself carries Magic's time of writing, so its hash changes from build to build.

| Run | Made by | Files |
|---|---|---|
| sign-off | signoff 1.6c, configuration neuron, commit ec99d0f1e771, verdict OPEN | build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md and build/signoff/neuron/spec/values.csv |
| characterisation | rate-sizer characterise neuron.tcl | build/sizer/characterisation.tcl |
| sizing | rate-sizer size neuron.tcl characterisation.tcl | build/sizer/sizes.tcl and build/sizer/size.txt |
| prediction | rate-sizer predict sizes.tcl characterisation.tcl | build/sizer/predict.tcl |

## Specification

Every row must hold at every corner. The figures are those of the sign-off run (signoff 1.6c, configuration neuron, commit ec99d0f1e771) on the extracted layout. The worst figure is the least of a row's values for a lower limit and the greatest for an upper limit, picked from values.csv and checked against the run's table. A statistic over mismatch samples is taken from the run's table. A stretch row is printed and gates nothing.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate at full-scale input, complete spikes only (rate_fs) | at least 1 MHz | 1.1258 | MHz | fs_hot | 1.1258 | 1.6039 | met |
| rate against input current, deviation from the best-fit line over 10% to 100% of the input range, in % of the full-scale rate (linearity) | at most 5 % | 0.565 | % | fs_cold | 0.46 | 0.565 | met |
| energy per spike at 1 MHz, whole neuron from all supplies (energy) | at most 2 pJ | 2.1526 | pJ | fs_hot | 1.2555 | 2.1526 | missed |
| idle power of integrator, threshold chain and reset (idle_power) | at most 50 nW | 28.54 | nW | ff_hot | 2.7002 | 28.54 | met |
| Monte Carlo spread of the rate at mid-scale input (mc_spread) | at most 0.1 as sigma/mean of 40 samples | 0.035316 |  | tt, sigma/mean of 40 samples | 0.035316 | 0.035316 | met |
| neuron cell area (area) | at most 400 um2 | 3352.3 | um2 | the bounding box of lif_neuron | 3352.3 | 3352.3 | missed |
| converter supply current (converter_current) | at most 2 uA | 0.021942 | uA | ff_hot | 0.020323 | 0.021942 | met (stretch) |
| input dynamic range (dynamic_range) | at least 40 dB | 20 | dB | tt | 20 | 20 | missed (stretch) |
| sizing tool's predicted rate against ngspice at three input currents (accuracy) | at most 15 % | 10.284 | % | ff_hot | 0.218 | 10.284 | met |
| Verilog-A model's rate against the transistor view at five input currents, in % of the full-scale rate (model_agreement) | at most 5 % | none | % | none | none | none | not measured |
| spikes at zero input, over the idle bench's window (idle_quiet) | at most 0 | 0 |  | tt | 0 | 0 | met |
| complete spikes after the supplies ramp from 0 V with MEM at 0 V and full-scale input (powerup) | at least 2 | 16 |  | ff_hot | 16 | 25 | met |
| net current into MEM held at the nominal V_TH with zero input, positive toward VDD (leak_at_threshold) | at least 1 pA | 287.98 | pA | fs_cold | 287.98 | 784.88 | met |

The run's verdict is OPEN. Its checks and the items of each that did not pass are these.

| Check | Status | Items not passing |
|---|---|---|
| lock | pass | none |
| drc | pass | none |
| lvs | pass | none |
| pex | pass | none |
| lef | n/a | none |
| spec | open | energy, area, model_agreement |
| rebuilt | n/a | none |
| goals | n/a | none |
| faults | pass | none |

Each item that is not met or not built stands below with its reason.

| Check | Item | Status | Reason |
|---|---|---|---|
| spec | energy | fail | 2.15 pJ at fs_hot and 2.13 pJ at ff_hot against 2 pJ: each spike switches about 250 fF of the chain's own nodes and the 100 fF SPIKE load at 1.98 V; attempts and the levers left are in doc/reports/energy.md |
| spec | area | fail | 3352 um2 against 400 um2 in the signoff run of attempt 4 (doc/reports/area.md): the first cut's row of ringed device cells is still the layout; the threshold band is counted at 127 um2 on paper (doc/reports/area.md), and the three bands of the compact floor plan are still to be drawn |
| spec | model_agreement | fail | not built: needs the Verilog-A model |
| spec | dynamic_range | missed (stretch) | 20 dB (at least 40) at tt; 6 values from 20 to 20, 6 outside |

## Rate curve

The curve is given at tt and at fs_hot, the slowest corner, where rate_fs has its worst figure. Predicted rates come from the prediction's model f = 1 / (C_mem·ΔV / (I − I_leak) + T_ref) at each corner (rate-sizer predict sizes.tcl characterisation.tcl). Simulated rates are the complete spikes that benches/rates.tcl counts in the waveforms that the sign-off run left (signoff 1.6c, configuration neuron, commit ec99d0f1e771), from its linearity bench. A point that no run simulated reads not simulated.

| Input (% of full scale) | Current (nA) | Predicted at tt (MHz) | Simulated at tt (MHz) | Predicted at fs_hot (MHz) | Simulated at fs_hot (MHz) |
|---|---|---|---|---|---|
| 10 | 6.55 | 0.1308 | 0.1366 | 0.1131 | 0.1182 |
| 20 | 13.11 | 0.2743 | 0.2719 | 0.2340 | 0.2341 |
| 30 | 19.66 | 0.4177 | 0.4051 | 0.3548 | 0.3483 |
| 40 | 26.22 | 0.5610 | 0.5369 | 0.4756 | 0.4615 |
| 50 | 32.77 | 0.7044 | 0.6670 | 0.5964 | 0.5739 |
| 60 | 39.32 | 0.8477 | 0.7971 | 0.7171 | 0.6854 |
| 70 | 45.88 | 0.9909 | 0.9265 | 0.8379 | 0.7962 |
| 80 | 52.43 | 1.1342 | 1.0540 | 0.9586 | 0.9067 |
| 90 | 58.99 | 1.2774 | 1.1820 | 1.0793 | 1.0167 |
| 100 | 65.54 | 1.4206 | 1.3093 | 1.2000 | 1.1258 |

## Sizing

η_n is the slope of an n-high stack's top voltage against ln I over n·VT, and K2 the exponent of the integrator's rate against its gate voltage, both fitted by the characterisation (rate-sizer characterise neuron.tcl). N is the height whose own η_N meets round(1/(K2·η_N·VT)) = N, chosen by the sizing (rate-sizer size neuron.tcl characterisation.tcl). The layout is built with N = 3 and M = 3.

| Corner | N | 1 − N·η_N·VT·K2 | η_1 | η_2 | η_3 | η_4 | K2 (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 3 | +0.045 | 1.3204 | 1.4162 | 1.5023 | 1.5796 | 8.192 |
| ss_cold | 3 | +0.051 | 1.3500 | 1.4356 | 1.5080 | 1.5697 | 10.436 |
| ff_hot | 3 | +0.050 | 1.3052 | 1.4137 | 1.5177 | 1.6164 | 6.761 |
| fs_cold | 3 | +0.046 | 1.3495 | 1.4342 | 1.5056 | 1.5662 | 10.513 |
| sf_cold | 3 | +0.060 | 1.3504 | 1.4410 | 1.5197 | 1.5883 | 10.260 |
| fs_hot | 3 | +0.041 | 1.3092 | 1.4110 | 1.5051 | 1.5916 | 6.884 |

C_mem is the sum of a cap_mim_m3_1 device of 2.70 µm by 2.70 µm, MEM's wiring in the integrator, the threshold chain and the 5 reset units, and the devices on MEM. The MIM is sized at tt as the part of C_mem's floor of 50.0 fF that the other parts leave. The MIM follows the kit's capacitor corner, and the devices are the rest of the prediction's C_mem at each corner.

| Corner | Capacitor corner | C_mem (fF) | MIM (fF) | Wiring (fF) | Devices (fF) |
|---|---|---|---|---|---|
| tt | nom | 50.4 | 16.2 | 23.8 | 10.4 |
| ss_cold | high | 60.0 | 19.3 | 23.8 | 16.9 |
| ff_hot | low | 44.5 | 13.5 | 23.8 | 7.2 |
| fs_cold | nom | 57.4 | 16.2 | 23.8 | 17.4 |
| sf_cold | nom | 50.9 | 16.2 | 23.8 | 10.9 |
| fs_hot | nom | 50.7 | 16.2 | 23.8 | 10.7 |

The full scale is 65.5 nA, set by fs_hot, the corner that needs the most input for the target rate at full scale (rate-sizer size neuron.tcl characterisation.tcl).
