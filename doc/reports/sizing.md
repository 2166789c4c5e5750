# Sizing of the neuron

The neuron's sizes come from `make`, which runs the tool on sizer/targets/neuron.tcl: `characterise` at the six locked corners, `size`, then `netlist`, `tile` and `predict`. The figures below come from one such run on this machine (8 cores, `characterise -j 8`), whose outputs are build/sizer/characterisation.tcl, build/sizer/size.txt and build/sizer/predict.tcl, and from the signoff run of signoff/neuron.toml that followed it on the extracted layout.

## Cost of the tool

| Command | ngspice runs | Other runs | Wall time |
|---|---|---|---|
| characterise | 66 (11 at each corner) | 2 (Magic for the probe cells, signoff extract) | 46.7 s |
| size | 0 | 0 | under 0.1 s |
| predict | 0 | 0 | under 0.1 s |

Each corner runs one sweep of the four stacks, one converter sweep, one reset transient, one leak operating point and seven rate transients. The rate transients wait for the sweeps, because their gate voltages come from the M-high stack, and for the extraction, because they simulate the extracted leaf cells.

## Fitted values

η_n is the slope of the stack's top voltage against ln I from 1 nA to 100 nA, over n·VT. K2 comes from the fit f = K1·exp(K2·V) + K3 over seven gate voltages that carry 3 nA to 80 nA in the integrator. The last column is 1/(K2·η_3·VT), which rounds to the self-consistent height.

| Corner | η_1 | η_2 | η_3 | η_4 | K2 (1/V) | 1/(K2·η_3·VT) | Fit residual (%) | Leak at V_TH (pA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.309 | 1.407 | 1.497 | 1.578 | 8.29 | 3.12 | 0.29 | 393 |
| ss_cold | 1.333 | 1.420 | 1.494 | 1.557 | 10.42 | 3.20 | 0.54 | 453 |
| ff_hot | 1.287 | 1.400 | 1.510 | 1.617 | 6.89 | 3.11 | 0.14 | 232 |
| fs_cold | 1.333 | 1.419 | 1.491 | 1.554 | 10.52 | 3.17 | 0.57 | 362 |
| sf_cold | 1.333 | 1.425 | 1.506 | 1.576 | 10.31 | 3.21 | 0.47 | 710 |
| fs_hot | 1.298 | 1.403 | 1.503 | 1.595 | 6.98 | 3.09 | 0.19 | 228 |

N = 3 at every corner, with a residual 1 − N·η_N·VT·K2 of +0.030 (fs_hot) to +0.065 (sf_cold). η_3 is 1.50 at tt, lower than the plan's estimate of about 2.2, and η_1 is 1.31, so a height computed from one grounded device would have been round(3 × 1.50 / 1.31) = 3 here as well. The condition still decides N from the stack as built.

MEM's wiring, from the extracted probe cells, is 7.1 fF in the integrator, 6.5 fF in the threshold chain and 1.9 fF for each reset unit. With four reset units the parts of MEM other than the MIM come to 32.0 fF at tt, so the 50 fF floor of the target leaves a MIM of 2.90 µm × 2.90 µm. The slowest corner is fs_hot, and 1.2 MHz there needs a full scale of 67.3 nA.

## Prediction against signoff

| Corner | Predicted at 100% (MHz) | rate_fs in signoff (MHz) | predict_err_pct at 10% / 50% / 100% | dev_fs_pct |
|---|---|---|---|---|
| tt | 1.46 | 1.417 | 4.88 / 1.36 / 3.33 | 0.393 |
| ss_cold | 1.64 | 1.639 | 9.87 / 2.03 / 0.96 | 0.640 |
| ff_hot | 1.33 | 1.258 | 1.31 / 3.23 / 4.80 | 0.329 |
| fs_cold | 1.75 | 1.757 | 9.95 / 3.10 / 0.25 | 0.606 |
| sf_cold | 1.84 | 1.730 | 5.52 / 3.66 / 6.40 | 0.569 |
| fs_hot | 1.20 | 1.181 | 4.46 / 0.02 / 1.59 | 0.328 |

The largest error is 9.95% at 10% of full scale at fs_cold, against the 15% limit. The prediction takes MEM's swing, dead time and device capacitance from transients of the extracted leaf cells, averaged over the rate points, and the leak from one operating point at V_TH. The error is largest at 10% of full scale at the cold corners.
