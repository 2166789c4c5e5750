# Sizing of the neuron

The neuron's sizes come from `make`, which runs the tool on sizer/targets/neuron.tcl: `characterise` at the six locked corners, `size`, then `netlist`, `tile` and `predict`. The figures below come from the last such run on this machine (8 cores, `characterise -j 8`), whose outputs are build/sizer/characterisation.tcl, build/sizer/size.txt and build/sizer/predict.tcl, and from the signoff run of signoff/neuron.toml that followed it on the extracted layout (the run that doc/datasheet.md names).

## Cost of the tool

| Command | ngspice runs | Other runs | Wall time |
|---|---|---|---|
| characterise | 72 (12 at each corner) | 2 (Magic for the probe cells, signoff extract) | 50 s before the synapse's leg sweep, 166 s with it at `-j 3` on a shared machine |
| size | 0 | 0 | under 0.1 s |
| predict | 0 | 0 | under 0.1 s |

Each corner runs one sweep of the four stacks, one converter sweep, one leg sweep of the synapse, one reset transient, one leak operating point and seven rate transients. The rate transients wait for the sweeps, because their gate voltages come from the M-high stack, and for the extraction, because they simulate the extracted leaf cells. On one core, as in signoff's fault copies, characterise took 209 s.

## Sweeps

characterise takes its currents from the target before it starts any simulation. The full scale is first estimated in closed form as the target's floor of C_mem times the largest swing of MEM, over the period at rate_fs less a dead time of 2 ns. The largest swing is the highest supply less the 1.2 V of VTH, plus 0.15 V for the reset's kick above VDD and 0.22 V for the dip past V_TH before the chain fires. The seven rate points run from half of the range's lowest current at the estimate up to 15% over the estimate. The stack and converter sweeps take the points of a grid of six a decade through 1 nA, from the one at or under the lowest rate point to the one at or over the highest. Where that last grid point would pass the weak-inversion limit below, the limit itself ends the sweep.

Two limits are checked before any run. The lowest rate point must carry at least 2 nA, because the leak of MEM (up to 0.7 nA at sf_cold) stretches a slower point's periods past its transient window. The highest rate point must stay within 20 nA per square of the stack unit, 320 nA for the 16/1 unit, because at the cold corners the η fits of longer sweeps leave their 4 mV bound as the units leave weak inversion. A target past either limit is refused with its entry, the current it needs and the limit named. Where size cannot close the headroom table at the full scale that it finds, it prints the table and stops with the target's rate, the current, the corner, the row and its margin.

| Target | Estimate (nA) | Rate points (nA) | Stack sweep (nA) | Full scale from size (nA) | Outcome |
|---|---|---|---|---|---|
| sizer/targets/neuron.tcl, 1.2 MHz | 69.2 | 3.46 to 79.5 | 3.16 to 100 | 65.7 | sized, N = 3 |
| tests/cases/targets/rate_2mhz.tcl, 2.0 MHz | 115.5 | 5.77 to 132.8 | 4.64 to 146.8 | 110.0 | stopped by the PD row, −0.035 V at fs_cold and −0.005 V at ss_cold |
| tests/cases/targets/rate_5mhz.tcl, 5.0 MHz | 290.4 | 334 needed | none | none | refused before characterise, past 320 nA |

The figures come from commit 0b4d983, with `tclsh sizer/rate-sizer.tcl characterise tests/cases/targets/rate_2mhz.tcl -o build/t2 -j 3` followed by `tclsh sizer/rate-sizer.tcl size tests/cases/targets/rate_2mhz.tcl build/t2/characterisation.tcl -o build/t2`, and the same two commands with `-o build/sizer` on sizer/targets/neuron.tcl. The 2 MHz target needs about 110 nA, which lifts PD at fs_cold 50 mV above its level at 65 nA, so the neuron with 16/1 stack units cannot reach it.

On the default target the sweeps that follow the target leave N, the MIM of 2.65 µm × 2.65 µm and the five reset fingers as they were with the fixed sweeps (commit 12ab76c). The full scale moves from 65.4 nA to 65.7 nA (+0.46%) and the predicted rates by 0.31% at most (sf_cold). Both are well inside the fits' own scatter, since the charge per spike that the seven rate points give at fs_hot has a standard error of 2.3% about its mean. η_3 rises by about 1% at the cold corners, because the stacks are no longer fitted below 3.16 nA, and 1/(K2·η_3·VT) stays between 3.135 and 3.192.

## Fitted values

η_n is the slope of the stack's top voltage against ln I over the stack sweep, over n·VT. K2 comes from the fit f = K1·exp(K2·V) + K3 over seven gate voltages that carry the rate points in the integrator. In the run of this table the tool still swept every target from 1 nA to 100 nA and put its rate points at 3 nA to 80 nA. The last column is 1/(K2·η_3·VT), which rounds to the self-consistent height.

| Corner | η_1 | η_2 | η_3 | η_4 | K2 (1/V) | 1/(K2·η_3·VT) | Fit residual (%) | Leak at V_TH (pA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.309 | 1.407 | 1.497 | 1.578 | 8.18 | 3.16 | 0.18 | 393 |
| ss_cold | 1.333 | 1.420 | 1.494 | 1.557 | 10.44 | 3.19 | 0.48 | 453 |
| ff_hot | 1.287 | 1.400 | 1.510 | 1.617 | 6.75 | 3.18 | 0.09 | 232 |
| fs_cold | 1.333 | 1.419 | 1.491 | 1.554 | 10.50 | 3.18 | 0.43 | 362 |
| sf_cold | 1.333 | 1.425 | 1.506 | 1.576 | 10.26 | 3.22 | 0.33 | 710 |
| fs_hot | 1.298 | 1.403 | 1.503 | 1.595 | 6.87 | 3.14 | 0.11 | 228 |

N = 3 at every corner, with a residual 1 − N·η_N·VT·K2 of +0.045 (fs_hot) to +0.069 (sf_cold). η_3 is 1.50 at tt, lower than the plan's estimate of about 2.2, and η_1 is 1.31, so a height computed from one grounded device would have been round(3 × 1.50 / 1.31) = 3 here as well. The condition still decides N from the stack as built.

MEM's wiring, from the extracted probe cells, is 7.3 fF in the integrator, 7.0 fF in the threshold chain and 1.9 fF for each reset unit. With five reset units the parts of MEM other than the MIM come to 34.6 fF at tt, so the 50 fF floor of the target leaves a MIM of 2.65 µm × 2.65 µm. The slowest corner is fs_hot, and 1.2 MHz there needs a full scale of 65.4 nA.

## Prediction against signoff

| Corner | Predicted at 100% (MHz) | rate_fs in signoff (MHz) | predict_err_pct at 10% / 50% / 100% | dev_fs_pct |
|---|---|---|---|---|
| tt | 1.414 | 1.299 | 3.64 / 5.64 / 8.13 | 0.501 |
| ss_cold | 1.562 | 1.486 | 6.94 / 2.01 / 4.83 | 0.568 |
| ff_hot | 1.323 | 1.195 | 1.28 / 7.15 / 9.72 | 0.532 |
| fs_cold | 1.651 | 1.587 | 7.61 / 1.02 / 3.87 | 0.561 |
| sf_cold | 1.722 | 1.533 | 3.73 / 8.18 / 10.99 | 0.530 |
| fs_hot | 1.200 | 1.123 | 3.88 / 3.95 / 6.45 | 0.512 |

The largest error is 10.99% at full scale at sf_cold, against the 15% limit, and the prediction runs high at every corner's full scale. It takes MEM's swing, dead time and device capacitance from transients of the extracted leaf cells, averaged over the rate points, and the leak from one operating point at V_TH. The leaf cells are extracted one at a time, so the coupling between neighbouring cells and along the shared buses of the tiled row is not in the prediction.

## Synapse

Each neuron of lif_row takes its input from lif_synapse, four legs of 1, 2, 4 and 8 nfet_01v8 units, each leg under an nfet_01v8 switch that its weight bit gates. The units mirror the row's IUNIT pin through one diode-connected unit, so a leg of weight k sinks k times the IUNIT current from IIN, and weight 15 sinks the neuron's full scale when IUNIT carries a fifteenth of it. size writes that current as `input unit_current` in sizes.tcl beside the full scale.

characterise sweeps one synapse at each corner with every leg on and IIN held at 0.3 V, at unit currents of a fifteenth of the stack sweep. The units of this sweep have a provisional width, the least that carries the sweep's top current within 20 nA per square, because size only computes the width afterwards. The sweep gives the unit's gate voltage, the least drain voltage of the four legs, the current at weight 15 over 15 unit currents, and the current at weight 0.

The unit length and the switch are choices of the target file. size takes the unit width as the wider of two bounds. The weak-inversion bound keeps the unit current within 20 nA per square, the limit that the stack units already follow. The matching bound comes from the Pelgrom area rule with the kit's threshold mismatch of nfet_01v8 (3.356 mV·µm in the kit's ngspice parameters, the same figure as in the combined models). In weak inversion a unit's current error is σVth/(n·VT), and size takes the least n·VT, the slope of the unit's gate voltage against ln I, found in any corner's sweep. With independent units the deviation from the best-fit line over codes 1 to 15 is largest at code 8, where its standard deviation is 0.129 σ_u of the full weight. Three standard deviations there are held to 2.5%, half of the weight_linearity limit, and the other half is left to the neuron's own curvature.

| Quantity | Value | Basis |
|---|---|---|
| Unit current | 4.12 nA | full scale of 61.8 nA over 15 |
| Unit length | 2 µm | target choice |
| Least n·VT | 30.2 mV | sf_cold |
| Allowed σ_u | 6.47% | 2.5% over 3 × 0.129 |
| Gate area for matching | 2.96 µm² | (3.356 mV·µm / (6.47% × 30.2 mV))² |
| Width for matching | 1.48 µm | area over length |
| Width for weak inversion | 0.41 µm | 2 µm × 4.12 nA / 20 nA |
| Unit width | 1.48 µm | the wider of the two |
| Switch of leg k | 0.42 µm × 2^k by 0.5 µm | target choice |

The IIN row of the headroom table is the drain voltage of the units at full weight, which must stay at 0.1 V or more for a unit in weak inversion to saturate. The table takes IIN at VREF, so the margin is 0.3 V less the switch's drop less 0.1 V. The switches drop about 30 µV at full weight, which leaves 0.200 V at every corner. The input OTA's mirror skew holds IIN a few tens of millivolts below VREF, which the table does not count, so the units' margin in the neuron is smaller by that offset.

| Corner | Unit drain at full weight (V) | Margin (V) | Weight 15 over 15 units | Current at weight 0 (pA) |
|---|---|---|---|---|
| tt | 0.300 | +0.200 | 0.972 | 1.7 |
| ss_cold | 0.300 | +0.200 | 0.934 | 1.2 |
| ff_hot | 0.300 | +0.200 | 0.997 | 23.9 |
| fs_cold | 0.300 | +0.200 | 0.932 | 1.2 |
| sf_cold | 0.300 | +0.200 | 0.953 | 1.2 |
| fs_hot | 0.300 | +0.200 | 0.983 | 7.4 |

Weight 15 sinks up to 7% less than 15 IUNIT currents at the cold corners, because the diode-connected unit stands at its gate voltage of about 0.5 V while the legs' units stand at 0.3 V. This error scales every code alike, so it lowers the full-weight rate without bending the line. The current at weight 0 is the off leakage of the four switches, at most 24 pA at ff_hot against the membrane's leak of about 230 pA there.

The mismatch of the combined models that the benches use grows for narrow devices, by a factor of about 1.18 at 1.48 µm by 2 µm, which the area rule leaves out. Thirty samples (the kit's ss_mm section, seeds 1 to 30, −40 °C) of fifteen units mirrored from one diode at 4.12 nA, with their drains at 0.3 V, gave σ_u of 7.7% against the budget's 6.47%, so three standard deviations at code 8 come to about 3.0% of the 5% limit rather than 2.5%.
