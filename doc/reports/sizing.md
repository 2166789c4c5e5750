# Sizing of the neuron

The neuron's sizes come from `make`, which runs the tool on sizer/targets/neuron.tcl: `characterise` at the six locked corners, `size`, then `netlist`, `tile` and `predict`. The figures below come from the last such run on this machine (8 cores, `characterise -j 8`), whose outputs are build/sizer/characterisation.tcl, build/sizer/size.txt and build/sizer/predict.tcl, and from the signoff run of signoff/neuron.toml that followed it on the extracted layout (the run that doc/datasheet.md names).

## Cost of the tool

| Command | ngspice runs | Other runs | Wall time |
|---|---|---|---|
| characterise | 66 (11 at each corner) | 2 (Magic for the probe cells, signoff extract) | 50 s |
| size | 0 | 0 | under 0.1 s |
| predict | 0 | 0 | under 0.1 s |

Each corner runs one sweep of the four stacks, one converter sweep, one reset transient, one leak operating point and seven rate transients. The rate transients wait for the sweeps, because their gate voltages come from the M-high stack, and for the extraction, because they simulate the extracted leaf cells. On one core, as in signoff's fault copies, characterise took 209 s.

## Fitted values

η_n is the slope of the stack's top voltage against ln I from 1 nA to 100 nA, over n·VT. K2 comes from the fit f = K1·exp(K2·V) + K3 over seven gate voltages that carry 3 nA to 80 nA in the integrator. The last column is 1/(K2·η_3·VT), which rounds to the self-consistent height.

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
