<!-- written by tclsh doc/datasheet.tcl from build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md, build/signoff/neuron/spec/values.csv, the linearity waveforms under build/signoff/neuron/spec, signoff/neuron.toml, signoff/neuron.limits.toml, build/sizer/characterisation.tcl, build/sizer/sizes.tcl, build/sizer/size.txt, build/sizer/predict.tcl and build/sizer/provisional.tcl -->
# lif_neuron

lif_neuron is a leaky integrate-and-fire neuron on SKY130 1.8 V devices. Its input current is summed at IIN, which a regulated cascode holds at VREF, and a pfet copy carries it into a stack of N = 3 diode-connected nfet_01v8_lvt devices. The stack's voltage drives an integrator stack of M = 3 such devices, so that the two stacks form a translinear loop and the membrane current follows the input at every corner.

The membrane MEM falls from VDD until a comparator against VTH fires the threshold chain. A one-shot then resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The firing rate rises in proportion to the input up to the full scale of 61.9 nA.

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
| sign-off | signoff 1.6c, configuration neuron, commit a0fcfca6f388, verdict OPEN | build/signoff/neuron/report.json, build/signoff/neuron/spec/table.md and build/signoff/neuron/spec/values.csv |
| characterisation | rate-sizer characterise neuron.tcl | build/sizer/characterisation.tcl |
| sizing | rate-sizer size neuron.tcl characterisation.tcl | build/sizer/sizes.tcl and build/sizer/size.txt |
| prediction | rate-sizer predict sizes.tcl characterisation.tcl | build/sizer/predict.tcl |

## Specification

Every row must hold at every corner. The figures are those of the sign-off run (signoff 1.6c, configuration neuron, commit a0fcfca6f388) on the extracted layout. The worst figure is the least of a row's values for a lower limit and the greatest for an upper limit, picked from values.csv and checked against the run's table. A statistic over mismatch samples is taken from the run's table. A stretch row is printed and gates nothing.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate at full-scale input, complete spikes only (rate_fs) | at least 1 MHz | 1.1686 | MHz | fs_hot | 1.1686 | 1.7052 | met |
| rate against input current, deviation from the best-fit line over 10% to 100% of the input range, in % of the full-scale rate (linearity) | at most 5 % | 0.647 | % | ss_cold | 0.472 | 0.647 | met |
| energy per spike at 1 MHz, whole neuron from all supplies (energy) | at most 2 pJ | 1.9206 | pJ | fs_hot | 1.0982 | 1.9206 | met |
| idle power of integrator, threshold chain and reset (idle_power) | at most 50 nW | 26.213 | nW | ff_hot | 3.2544 | 26.213 | met |
| Monte Carlo spread of the rate at mid-scale input (mc_spread) | at most 0.1 as sigma/mean of 40 samples | 0.046602 |  | tt, sigma/mean of 40 samples | 0.046602 | 0.046602 | met |
| neuron cell area (area) | at most 400 um2 | 1853.8 | um2 | the bounding box of lif_neuron | 1853.8 | 1853.8 | missed |
| converter supply current (converter_current) | at most 2 uA | 0.022108 | uA | ff_hot | 0.020458 | 0.022108 | met (stretch) |
| input dynamic range (dynamic_range) | at least 40 dB | 20 | dB | tt | 20 | 20 | missed (stretch) |
| sizing tool's predicted rate against ngspice at three input currents (accuracy) | at most 15 % | 10.84 | % | fs_cold | 0.08 | 10.84 | met |
| Verilog-A model's rate against the transistor view at five input currents, in % of the full-scale rate (model_agreement) | at most 5 % | none | % | none | none | none | not measured |
| spikes at zero input, over the idle bench's window (idle_quiet) | at most 0 | 0 |  | tt | 0 | 0 | met |
| complete spikes after the supplies ramp from 0 V with MEM at 0 V and full-scale input (powerup) | at least 2 | 8 |  | ff_hot | 8 | 33 | met |
| net current into MEM held at the nominal V_TH with zero input, positive toward VDD (leak_at_threshold) | at least 1 pA | 143.12 | pA | fs_cold | 143.12 | 527.93 | met |

The run's verdict is OPEN. Its checks and the items of each that did not pass are these.

| Check | Status | Items not passing |
|---|---|---|
| lock | pass | none |
| drc | pass | none |
| lvs | pass | none |
| pex | pass | none |
| lef | n/a | none |
| spec | open | area, model_agreement |
| rebuilt | n/a | none |
| goals | n/a | none |
| faults | pass | none |

Each item that is not met or not built stands below with its reason.

| Check | Item | Status | Reason |
|---|---|---|---|
| spec | area | fail | 1854 um2 against 400 um2 (attempt 5 in doc/reports/area.md): the threshold band with its reset switch is drawn, 21.2 um by 15.5 um and 329 um2 against its 150 um2 share, but the converter, PD stack and integrator of the first cut with their rings still take 60 um of the 81 um row; the stack and converter bands of the compact floor plan are still to be drawn |
| spec | model_agreement | fail | not built: needs the Verilog-A model |
| spec | dynamic_range | missed (stretch) | 20 dB (at least 40) at tt; 6 values from 20 to 20, 6 outside |

## Rate curve

The curve is given at tt and at fs_hot, the slowest corner, where rate_fs has its worst figure. Predicted rates come from the prediction's model f = 1 / (C_mem·ΔV / (I − I_leak) + T_ref) at each corner (rate-sizer predict sizes.tcl characterisation.tcl). Simulated rates are the complete spikes that benches/rates.tcl counts in the waveforms that the sign-off run left (signoff 1.6c, configuration neuron, commit a0fcfca6f388), from its linearity bench. A point that no run simulated reads not simulated.

| Input (% of full scale) | Current (nA) | Predicted at tt (MHz) | Simulated at tt (MHz) | Predicted at fs_hot (MHz) | Simulated at fs_hot (MHz) |
|---|---|---|---|---|---|
| 10 | 6.19 | 0.1353 | 0.1452 | 0.1163 | 0.1241 |
| 20 | 12.38 | 0.2784 | 0.2879 | 0.2368 | 0.2444 |
| 30 | 18.57 | 0.4215 | 0.4278 | 0.3573 | 0.3630 |
| 40 | 24.76 | 0.5645 | 0.5668 | 0.4778 | 0.4799 |
| 50 | 30.96 | 0.7076 | 0.7041 | 0.5982 | 0.5953 |
| 60 | 37.15 | 0.8505 | 0.8417 | 0.7186 | 0.7121 |
| 70 | 43.34 | 0.9935 | 0.9750 | 0.8390 | 0.8271 |
| 80 | 49.53 | 1.1364 | 1.1108 | 0.9594 | 0.9389 |
| 90 | 55.72 | 1.2793 | 1.2416 | 1.0797 | 1.0544 |
| 100 | 61.91 | 1.4221 | 1.3798 | 1.2001 | 1.1686 |

## Sizing

η_n is the slope of an n-high stack's top voltage against ln I over n·VT, and K2 the exponent of the integrator's rate against its gate voltage, both fitted by the characterisation (rate-sizer characterise neuron.tcl). N is the height whose own η_N meets round(1/(K2·η_N·VT)) = N, chosen by the sizing (rate-sizer size neuron.tcl characterisation.tcl). The layout is built with N = 3 and M = 3.

| Corner | N | 1 − N·η_N·VT·K2 | η_1 | η_2 | η_3 | η_4 | K2 (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 3 | +0.047 | 1.3204 | 1.4162 | 1.5023 | 1.5796 | 8.175 |
| ss_cold | 3 | +0.058 | 1.3500 | 1.4356 | 1.5080 | 1.5697 | 10.359 |
| ff_hot | 3 | +0.052 | 1.3052 | 1.4137 | 1.5177 | 1.6164 | 6.749 |
| fs_cold | 3 | +0.051 | 1.3495 | 1.4342 | 1.5056 | 1.5662 | 10.453 |
| sf_cold | 3 | +0.064 | 1.3504 | 1.4410 | 1.5197 | 1.5883 | 10.219 |
| fs_hot | 3 | +0.043 | 1.3092 | 1.4110 | 1.5051 | 1.5916 | 6.864 |

C_mem is the sum of a cap_mim_m3_1 device of 3.45 µm by 3.45 µm, MEM's wiring in the integrator and in the threshold band with its reset switch of 5 fingers, and the devices on MEM. The MIM is sized at tt as the part of C_mem's floor of 50.0 fF that the other parts leave. The MIM follows the kit's capacitor corner, and the devices are the rest of the prediction's C_mem at each corner.

| Corner | Capacitor corner | C_mem (fF) | MIM (fF) | Wiring (fF) | Devices (fF) |
|---|---|---|---|---|---|
| tt | nom | 50.4 | 25.9 | 12.0 | 12.5 |
| ss_cold | high | 61.3 | 30.4 | 12.0 | 18.9 |
| ff_hot | low | 42.6 | 21.9 | 12.0 | 8.8 |
| fs_cold | nom | 56.9 | 25.9 | 12.0 | 19.0 |
| sf_cold | nom | 51.8 | 25.9 | 12.0 | 13.9 |
| fs_hot | nom | 49.8 | 25.9 | 12.0 | 11.9 |

The full scale is 61.9 nA, set by fs_hot, the corner that needs the most input for the target rate at full scale (rate-sizer size neuron.tcl characterisation.tcl).
