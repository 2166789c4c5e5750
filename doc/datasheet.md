<!-- written by tclsh doc/datasheet.tcl from build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md, build/signoff/neuron/spec/values.csv, the linearity waveforms under build/signoff/neuron/spec, signoff/neuron.toml, signoff/neuron.limits.toml, build/sizer/characterisation.tcl, build/sizer/sizes.tcl, build/sizer/size.txt, build/sizer/predict.tcl and build/sizer/provisional.tcl -->
# lif_neuron

lif_neuron is a leaky integrate-and-fire neuron on SKY130 1.8 V devices. Its input current is summed at IIN, which a regulated cascode holds near VREF, and a pfet copy carries it into a stack of N = 3 diode-connected nfet_01v8_lvt devices. The stack's voltage drives an integrator stack of M = 3 such devices, so that the two stacks form a translinear loop and the membrane current follows the input at every corner.

The membrane MEM falls from VDD until a comparator against VTH fires the threshold chain. A one-shot then resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The firing rate rises in proportion to the input up to the full scale of 61.8 nA.

After its input has been at zero, the neuron stays silent for several microseconds while the input loop recovers, and then fires above its steady rate for several periods before it settles.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | integrator, threshold chain, reset and SPIKE buffer, 1.8 V (1.62 V to 1.98 V) |
| VDDA | supply | converter and bias mirrors, same range as VDD |
| VSS | ground | substrate and ground |
| IIN | input | summing node of the synapse currents, held a few tens of millivolts below VREF by the input OTA's mirror skew, current drawn out of the pin |
| VREF | input | reference of the summing node, 0.3 V |
| VTH | input | threshold of stage 1, 1.2 V |
| IBIAS | input | bias current sunk into the neuron, 10 nA |
| SPIKE | output | one rail-to-rail pulse for each spike, into at most 100 fF, at least 0.4 ns wide at half of VDD |

MEM and PD are labelled in the layout's top cell so that benches can probe them.

## Runs

Each figure below names the run that made it. A run is named by the signoff version and the commit of the sources that were built, which a fresh build of that commit reproduces. The GDS itself carries Magic's time of writing, so its hash changes from build to build.

| Run | Made by | Files |
|---|---|---|
| sign-off | signoff 1.6c, configuration neuron, commit 7e0f140e7148, verdict OPEN | build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md and build/signoff/neuron/spec/values.csv |
| characterisation | rate-sizer characterise neuron.tcl | build/sizer/characterisation.tcl |
| sizing | rate-sizer size neuron.tcl characterisation.tcl | build/sizer/sizes.tcl and build/sizer/size.txt |
| prediction | rate-sizer predict sizes.tcl characterisation.tcl | build/sizer/predict.tcl |

## Specification

Every row must hold at every corner. The figures are those of the sign-off run (signoff 1.6c, configuration neuron, commit 7e0f140e7148) on the extracted layout. The worst figure is the least of a row's values for a lower limit and the greatest for an upper limit, picked from values.csv and checked against the run's table. A statistic over mismatch samples is taken from the run's table. A stretch row is printed and gates nothing.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate at full-scale input, complete spikes only (rate_fs) | at least 1 MHz | 1.1315 | MHz | fs_hot | 1.1315 | 1.6468 | met |
| rate against input current, deviation from the best-fit line over 10% to 100% of the input range, in % of the full-scale rate (linearity) | at most 5 % | 0.783 | % | fs_cold | 0.521 | 0.783 | met |
| energy per spike at 1 MHz, whole neuron from all supplies (energy) | at most 2 pJ | 1.9534 | pJ | fs_hot | 1.0924 | 1.9534 | met |
| idle power of integrator, threshold chain and reset (idle_power) | at most 50 nW | 26.243 | nW | ff_hot | 3.2931 | 26.243 | met |
| Monte Carlo spread of the rate at mid-scale input (mc_spread) | at most 0.1 as sigma/mean of 40 samples | 0.062615 |  | tt, sigma/mean of 40 samples | 0.062615 | 0.062615 | met |
| neuron cell area (area) | at most 400 um2 | 932.25 | um2 | the bounding box of lif_neuron | 932.25 | 932.25 | missed |
| converter supply current (converter_current) | at most 2 uA | 0.022125 | uA | ff_hot | 0.020465 | 0.022125 | met (stretch) |
| input dynamic range (dynamic_range) | at least 40 dB | 20 | dB | tt | 20 | 20 | missed (stretch) |
| sizing tool's predicted rate against ngspice at three input currents (accuracy) | at most 15 % | 9.607 | % | fs_cold | 0.202 | 9.607 | met |
| Verilog-A model's rate against the transistor view at five input currents, in % of the full-scale rate (model_agreement) | at most 5 % | 2.726 | % | fs_cold | 1.31 | 2.726 | met |
| spikes at zero input, over the idle bench's window (idle_quiet) | at most 0 | 0 |  | tt | 0 | 0 | met |
| complete spikes after the supplies ramp from 0 V with MEM at 0 V and full-scale input (powerup) | at least 2 | 7 |  | ff_hot | 7 | 47 | met |
| net current into MEM held at the nominal V_TH with zero input, positive toward VDD (leak_at_threshold) | at least 1 pA | 139.32 | pA | fs_cold | 139.32 | 523.96 | met |

The run's verdict is OPEN. Its checks and the items of each that did not pass are these.

| Check | Status | Items not passing |
|---|---|---|
| lock | pass | none |
| drc | pass | none |
| lvs | pass | none |
| pex | pass | none |
| lef | pass | none |
| spec | open | area |
| rebuilt | pass | none |
| goals | n/a | none |
| faults | pass | none |

Each item that is not met or not built stands below with its reason.

| Check | Item | Status | Reason |
|---|---|---|---|
| spec | area | fail | 932.2 um2 against 400 um2 (attempt 8 in doc/reports/area.md): the three bands are drawn, 23.8 um by 39.2 um, with the threshold band alone at 362 um2; the count of the compact floor plan (706 um2 of bands) shows that rows of this engine, about 4 um tall beside gate channels, cannot close it, and rows of standard-cell height with routing over the diffusion are not drawn |
| spec | dynamic_range | missed (stretch) | 20 dB (at least 40) at tt; 6 values from 20 to 20, 6 outside |

## Views

views/lif_neuron.sym and views/lif_neuron.lef are the committed symbol and LEF, which the sign-off run (signoff 1.6c, configuration neuron, commit 7e0f140e7148) compared with the ones just built and with the layout (lef pass, rebuilt pass).

| Pin | Symbol direction | LEF direction | LEF use |
|---|---|---|---|
| VDD | in | INOUT | POWER |
| VDDA | in | INOUT | POWER |
| VSS | in | INOUT | GROUND |
| IIN | in | INPUT | SIGNAL |
| VREF | in | INPUT | SIGNAL |
| VTH | in | INPUT | SIGNAL |
| IBIAS | in | INPUT | SIGNAL |
| SPIKE | out | OUTPUT | SIGNAL |

The LEF gives lif_neuron as 23.800 µm by 39.170 µm.

## Verilog-A model

models/lif_neuron.va, compiled by OpenVAF with the parameters that the tool writes from the prediction and the characterisation, against the extracted neuron at five input currents from 10% to 100% of full scale, as the largest difference in % of the neuron's full-scale rate, in the sign-off run (signoff 1.6c, configuration neuron, commit 7e0f140e7148).

| Corner | model_err_pct (%) |
|---|---|
| tt | 1.856 |
| ss_cold | 1.456 |
| ff_hot | 1.31 |
| fs_cold | 2.726 |
| sf_cold | 1.643 |
| fs_hot | 1.778 |

## Rate curve

The curve is given at tt and at fs_hot, the slowest corner, where rate_fs has its worst figure. Predicted rates come from the prediction's model f = 1 / (C_mem·ΔV / (I − I_leak) + T_ref) at each corner (rate-sizer predict sizes.tcl characterisation.tcl). Simulated rates are the complete spikes that benches/rates.tcl counts in the waveforms that the sign-off run left (signoff 1.6c, configuration neuron, commit 7e0f140e7148), from its linearity bench. A point that no run simulated reads not simulated.

| Input (% of full scale) | Current (nA) | Predicted at tt (MHz) | Simulated at tt (MHz) | Predicted at fs_hot (MHz) | Simulated at fs_hot (MHz) |
|---|---|---|---|---|---|
| 10 | 6.18 | 0.1386 | 0.1430 | 0.1164 | 0.1203 |
| 20 | 12.36 | 0.2851 | 0.2826 | 0.2368 | 0.2376 |
| 30 | 18.54 | 0.4315 | 0.4198 | 0.3573 | 0.3526 |
| 40 | 24.72 | 0.5780 | 0.5579 | 0.4778 | 0.4659 |
| 50 | 30.90 | 0.7244 | 0.6929 | 0.5982 | 0.5789 |
| 60 | 37.08 | 0.8707 | 0.8237 | 0.7186 | 0.6902 |
| 70 | 43.26 | 1.0170 | 0.9583 | 0.8390 | 0.8020 |
| 80 | 49.44 | 1.1633 | 1.0876 | 0.9594 | 0.9129 |
| 90 | 55.62 | 1.3096 | 1.2190 | 1.0797 | 1.0234 |
| 100 | 61.80 | 1.4559 | 1.3515 | 1.2000 | 1.1315 |

## Sizing

η_n is the slope of an n-high stack's top voltage against ln I over n·VT, and K2 the exponent of the integrator's rate against its gate voltage, both fitted by the characterisation (rate-sizer characterise neuron.tcl). N is the height whose own η_N meets round(1/(K2·η_N·VT)) = N, chosen by the sizing (rate-sizer size neuron.tcl characterisation.tcl). The layout is built with N = 3 and M = 3.

| Corner | N | 1 − N·η_N·VT·K2 | η_1 | η_2 | η_3 | η_4 | K2 (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 3 | +0.043 | 1.3205 | 1.4160 | 1.5018 | 1.5787 | 8.209 |
| ss_cold | 3 | +0.060 | 1.3502 | 1.4356 | 1.5076 | 1.5690 | 10.345 |
| ff_hot | 3 | +0.042 | 1.3052 | 1.4134 | 1.5171 | 1.6155 | 6.819 |
| fs_cold | 3 | +0.055 | 1.3496 | 1.4341 | 1.5051 | 1.5653 | 10.422 |
| sf_cold | 3 | +0.062 | 1.3505 | 1.4408 | 1.5193 | 1.5874 | 10.247 |
| fs_hot | 3 | +0.037 | 1.3093 | 1.4108 | 1.5045 | 1.5907 | 6.916 |

C_mem is the sum of a cap_mim_m3_1 device of 3.10 µm by 3.10 µm, MEM's wiring across the neuron, from the integrator's top drain and the MIM's top plate to the threshold band with its reset switch of 5 fingers, and the devices on MEM. The MIM is sized at tt as the part of C_mem's floor of 50.0 fF that the other parts leave. The MIM follows the kit's capacitor corner, and the devices are the rest of the prediction's C_mem at each corner.

| Corner | Capacitor corner | C_mem (fF) | MIM (fF) | Wiring (fF) | Devices (fF) |
|---|---|---|---|---|---|
| tt | nom | 50.6 | 21.1 | 12.6 | 16.9 |
| ss_cold | high | 59.2 | 25.0 | 12.6 | 21.6 |
| ff_hot | low | 44.5 | 17.7 | 12.6 | 14.1 |
| fs_cold | nom | 55.5 | 21.1 | 12.6 | 21.7 |
| sf_cold | nom | 51.5 | 21.1 | 12.6 | 17.8 |
| fs_hot | nom | 50.9 | 21.1 | 12.6 | 17.1 |

The full scale is 61.8 nA, set by fs_hot, the corner that needs the most input for the target rate at full scale (rate-sizer size neuron.tcl characterisation.tcl).
