# Area of the neuron

The area row asks for at most 400 µm². Every layout so far is one row of leaf cells under a shared bus band, and every one has missed the row by a factor of eight or more. The figures are signoff's lif_neuron.area_um2, each from a run that also passed drc, lvs and pex.

| Attempt | Layout | Area (µm²) |
|---|---|---|
| 1 | first cut, every bus across every cell, 9.9 µm band at 0.7 µm pitch | 3876 |
| 2 | buses only over the cells that use them, sized by the tool | 3870 |
| 3 | band at 0.44 µm pitch (the metal2 minimum spacing between buses) | 3388 |
| 4 | few-nA sinks of 1 µm and 2 µm length from an IBIAS diode of W/L = 4, the layout otherwise as before | 3352 |
| 5 | threshold band of three rows with the reset switch inside it, sinks of try 3 below | 1853.8 |

Attempt 3 cut 12% by height alone. Attempt 4 comes from the signoff run of signoff/neuron.toml on main at ea11197 with the sinks of try 2 below, and attempt 5 from the signoff run on main at 9549c97, the first band of the compact floor plan. Later changes to the threshold chain (an O1 stage of four devices in place of an inverter, a stage-1 load of 8 µm) brought the row back to about 3600 µm², which the pending list carries with the latest run's figure.

## The first cut's analysis, withdrawn

An earlier version of this page held the row out of reach, because the device cells of the first cut with the guard ring that the kit's generator draws around each add up to 829 µm² before any wiring (a KLayout sum of the drawn device cells of attempt 2, 60 cells for 61 devices). That sum counts rings, one row of cells, long channels for the few-nA sinks and matched devices larger than the mismatch budget needs, none of which the compact floor plan keeps. The gates and MIM plates themselves are 232 µm² (198.8 µm² of W × L and 33.4 µm² of capm), and the count below closes the threshold band under its budget on paper. The claim is withdrawn. The row stays open until the three bands are drawn.

## Threshold band, counted before drawing

The band holds the threshold chain (stage 1 with its tail and output stage, the leak mirror, stages 2 and 3, the NAND one-shot, the release delay and the SPIKE buffer) and the reset switch, 43 devices in all. It is to be drawn as rows of standard-cell height (2.72 µm), each with a p half in the VDD n-well above an n half, and the second row is mirrored so that the two p halves share one well. The count was made from the sizes of sizer/targets/neuron.tcl with the few-nA sinks mirrored from an IBIAS diode eight times wider than the first cut's (W/L = 8 in place of 1), so that T0 and T6 are 1.26/1 µm and L1 is 0.42/1 µm in place of 0.42/4 µm and 0.42/8 µm.

Each device is counted along its row as a diffusion island: 0.29 µm at each contacted end (0.04 µm enclosure, 0.17 µm contact and 0.055 µm to the gate, rounded up to the grid), its gate lengths, 0.31 µm for each contacted source or drain between two fingers, and 0.21 µm between the gates of a series stack whose middle node has no contact. Islands stand 0.27 µm apart. A wide device folds into fingers of at most 1.0 µm in the p half and 0.75 µm in the n half, which leaves 0.97 µm of the 2.72 µm height for the rails, the tap strips and the gate contacts between the halves.

| Device | Half | W (µm) | L (µm) | Fingers | Island (µm) |
|---|---|---|---|---|---|
| T3 and T4, stage-1 loads | p | 8 each | 0.5 | 8 each | 6.75 each |
| T5 | p | 0.42 | 0.18 | 1 | 0.76 |
| T7 | p | 0.84 | 0.18 | 1 | 0.76 |
| L2 | p | 1 | 1 | 1 | 1.58 |
| L3 | p | 1 | 2 | 1 | 2.58 |
| S2P1 and S2P2 in series | p | 0.55 | 0.35 | 2 gates | 1.49 |
| S3P1 and S3P2 in series | p | 0.55 | 0.35 | 2 gates | 1.49 |
| N3 and N4 | p | 4 each | 0.18 | 4 each | 2.23 each |
| E1P | p | 0.42 | 0.18 | 1 | 0.76 |
| E2P | p | 0.42 | 2 | 1 | 2.58 |
| R1P | p | 1 | 0.18 | 1 | 0.76 |
| R2P | p | 2 | 0.18 | 2 | 1.25 |
| R3P | p | 6 | 0.18 | 6 | 3.21 |
| Reset switch | p | 5 | 0.25 | 5 | 3.07 |
| T0 | n | 1.26 | 1 | 2 | 2.89 |
| TQ | n | 1 | 1 | 2 | 2.89 |
| TC | n | 2 | 1 | 3 | 4.20 |
| T1 and T2, stage-1 pair | n | 4 each | 0.5 | 6 each | 5.13 each |
| T6 | n | 1.26 | 1 | 2 | 2.89 |
| TS | n | 1 | 1 | 2 | 2.89 |
| T9 | n | 0.42 | 0.18 | 1 | 0.76 |
| L1 | n | 0.42 | 1 | 1 | 1.58 |
| S2N1 and S2N2 in series | n | 0.42 | 0.35 | 2 gates | 1.49 |
| S3N1 and S3N2 in series | n | 0.42 | 0.35 | 2 gates | 1.49 |
| N1 and N2 in series | n | 4 each | 0.18 | 12 gates | 6.15 |
| E1N | n | 0.42 | 1 | 1 | 1.58 |
| E2N | n | 0.42 | 0.18 | 1 | 0.76 |
| R1N | n | 0.42 | 0.18 | 1 | 0.76 |
| R2N | n | 1.5 | 0.18 | 2 | 1.25 |
| R3N | n | 3 | 0.18 | 4 | 2.23 |

| Half | Islands | Island length (µm) | With the gaps (µm) |
|---|---|---|---|
| p | 16 | 38.25 | 42.30 |
| n | 17 | 44.07 | 48.39 |

The n half sets the length. Two rows of 24.2 µm hold it, which makes the band 2 × 2.72 µm × 24.2 µm = 131.6 µm². That leaves 18.4 µm² (12%) of the 150 µm² budget for tap openings, gate-contact jogs and feedthroughs. With the first cut's sinks of 4 µm and 8 µm length the n half would be 10.4 µm longer, 58.8 µm in all, and the band 160 µm², which does not close.

The sinks took three tries, each judged by characterisation and the signoff run.

| Try | IBIAS diode | T0 and T6 | L1 | Outcome |
|---|---|---|---|---|
| 1 | W/L = 8 | 0.84/1 µm, 1/9.5 of IBIAS | 0.42/1 µm | On the first cut's layout, characterise stopped at ff_hot, where the integrator's rate curve left the exponential fit by 6.4% against the 2% bound. O1 reached only about 0.84 V at the lowest rate point, RSTN dipped to about 0.8 V and SPIKE was missed. With the drawn band, idle_power read 82.6 nW at fs_hot and 62.7 nW at ff_hot, in the schematic too, because at 85 °C T6's 1.0 nA only matches T7's off current, so O1 rests near 0.55 V and stage 2 conducts. |
| 2 | W/L = 4 | 0.42/1 µm, 1/9.5 of IBIAS | 0.42/2 µm | On the first cut's layout every row stayed met (attempt 4 above, signoff run of signoff/neuron.toml on main at ea11197 with only sizer/targets/neuron.tcl changed). The shorter leak sink raised the leak into MEM at 1.2 V from 0.23 nA to 0.57 nA at ff_hot (characterisation's leak deck), because L1's drain stands far above the diode's. |
| 3 | W/L = 8 | 1.26/1 µm, 3/16 of IBIAS | 0.42/1 µm | Kept. The larger sink holds O1 low at the hot corners and the chain still fires cleanly at ff_hot's lowest rate point. Stage 1's tail at rest is about 1.6 nA in place of 1.05 nA. |

## Threshold band as drawn

The band is drawn in cells/lif_threshold.tcl as three rows in one VDD n-well with shared tap strips, the reset switch (one pfet of five fingers) at its MEM end beside the leak pfet. The top row holds only pfets (the reset switch, L2 and L3, the stage-1 loads, T5 and the pfets of stages 2 and 3), the middle row stage 1's nfets and the pfets of the one-shot, the delay and the buffer, and the bottom row the other nfets. Until the stack and converter bands are drawn it stands in the first cut's row under the bus band.

| Figure | Count | Drawn |
|---|---|---|
| Row height | 2.72 µm | about 2.96 µm, from the tap strip to the gate contacts, with diffusion up to 2 µm |
| Band | 131.6 µm² in two rows | 21.16 µm by 15.5 µm, about 329 µm², in three rows with two gate channels and tracks over the rows |
| lif_neuron | | 81.22 µm by 22.88 µm, 1853.8 µm² (attempt 5) |

The drawn band is 2.5 times its count and twice its 150 µm² share. The count left out the routing, which here takes two gate channels and tracks over every row, and it assumed rows of 2.72 µm. The band still shrank lif_neuron by 1634 µm² at once, and its height no longer sets the cell's, which the integrator does.

The bias mirrors are matched devices, so the mismatch spread was run beyond the fixed seeds after each change of their sizes. On the build of try 2 (main at ea11197 with its sizes) `signoff sim signoff/neuron.toml mc --corner tt --samples 200 -j 4` gave 4.71% against 3.53% on the signoff run's 40 fixed seeds. On the build of attempt 5 (main at 9549c97) the same command gave 4.65% (sigma 32.7 kHz about a mean near 0.70 MHz, samples from 0.615 MHz to 0.781 MHz) against 4.66% on the 40 fixed seeds. The first cut gave 4.4% for 200 samples.
