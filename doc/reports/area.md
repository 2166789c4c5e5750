# Area of the neuron

The area row asks for at most 400 µm². The first five layouts were one row of leaf cells under a shared bus band, and the last two are the three bands of the compact floor plan drawn by one row engine. Every one has missed the row, the last by a factor of 2.3. The figures are signoff's lif_neuron.area_um2, each from a run that also passed drc, lvs and pex.

| Attempt | Layout | Area (µm²) |
|---|---|---|
| 1 | first cut, every bus across every cell, 9.9 µm band at 0.7 µm pitch | 3876 |
| 2 | buses only over the cells that use them, sized by the tool | 3870 |
| 3 | band at 0.44 µm pitch (the metal2 minimum spacing between buses) | 3388 |
| 4 | few-nA sinks of 1 µm and 2 µm length from an IBIAS diode of W/L = 4, the layout otherwise as before | 3352 |
| 5 | threshold band of three rows with the reset switch inside it, sinks of try 3 below | 1853.8 |
| 6 | three bands in eight rows of one row engine, no bus band, stack units of 8/0.5 µm | 726.4 |
| 7 | as attempt 6 with stack units of 16/1 µm as five fingers of 3.2 µm and the converter nfets in a third row of the stack band | 910.5 |
| 8 | as attempt 7 with the feeds that the row needs run to the cell's edges and the wells run to its sides | 932.2 |

Attempt 3 cut 12% by height alone. Attempt 4 comes from the signoff run of signoff/neuron.toml on main at ea11197 with the sinks of try 2 below, and attempt 5 from the signoff run on main at 9549c97, the first band of the compact floor plan. Later changes to the threshold chain (an O1 stage of four devices in place of an inverter, a stage-1 load of 8 µm) brought the row back to about 3600 µm², which the pending list carries with the latest run's figure.

Attempt 6 comes from `signoff run signoff/neuron.toml --only drc,lvs,pex` on the working tree that became commit e06f3b2, with a sizes file edited to stack units of 8/0.5 µm. It was never sized, because the size command stops on those units (see Stack units below), so it is no candidate. Attempt 7 comes from `signoff run signoff/neuron.toml --only drc,lvs,pex,spec` on the build of commit 3f03e7b, in which every row met before is still met at all six corners. Attempt 8 comes from the signoff run in CI of branch i12-layout at commit 9f044df, which also signed off the row, and its lif_row.area_um2 is 4620.5 µm².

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

## Compact floor plan, counted before drawing

The count below was made while the rows of attempt 6 were being drawn, not before, so the rule that the floor plan is drawn only once its count closes under 360 µm² was not kept. The count does not close, and the two drawn attempts that follow it bear it out.


This count covers the three bands of the compact floor plan before the stack and converter bands are drawn. Every band is drawn by the threshold band's row engine, so there is no bus band and nets between bands run on metal2 tracks in the channels and on metal3 feeds. Rows face in pairs around a shared gate channel, and each row has its tap strip on its contact side with the contact tracks between the strip and the diffusion. Devices are counted with the rules of the threshold band's count above (0.29 µm at each contacted end, the gate lengths, 0.31 µm for each contacted source or drain between fingers, 0.21 µm between series gates over an uncontacted node, 0.27 µm between islands), folded to fingers of at most 2 µm. No node in the two new bands goes uncontacted, because every node between units is also a gate.

The count uses the floor plan's sizes. A stack unit is 8/0.5 µm as five fingers of 1.6 µm, the same W/L as the 16/1 µm unit, and each pfet copy is 4/2 µm as two fingers of 2/2 µm. sizer/targets/neuron.tcl still holds 4 fingers of 4/1 µm and copies of 4/4 µm.

### Threshold band, measured

`make layout` on main at 1baf0e0 builds build/gds/lif_threshold.gds. KLayout reads its bounding box as 21.16 µm wide, from y = −15.555 µm to y = 6.37 µm, with the bus band above y = 0. Without the bus band the three rows measure 15.56 µm to their lowest metal and 15.35 µm to the centre of the bottom row's VSS tap strip, which the stack band shares. The same build's tile log gives lif_neuron as 81.22 µm by 22.88 µm, 1858.3 µm².

| Part, from the top | Height (µm) |
|---|---|
| Edge above the VDD n-tap strip | 0.45 |
| Top row, tap strip centre to the gate edge of the diffusion | 0.465 + 2.0 |
| Gate channel, 7 tracks | 0.81 + 6 × 0.46 + 0.81 = 4.38 |
| Middle row, diffusion to its tap strip centre | 2.0 + 0.465 |
| Middle row's strip to the first track below it | 0.47 |
| Gate channel of the bottom row, 5 tracks | 4 × 0.46 + 0.81 = 2.65 |
| Bottom row, diffusion to its VSS strip centre | 2.0 + 0.465 |
| Band | 15.35 |

The 0.81 µm between a diffusion's gate edge and the nearest track holds the gate contacts. From a strip's centre to the outer edge of the gate contacts a row measures 2.99 µm, which is the row height of about 2.96 µm given above. The contact tracks over a row cost no height while there are at most five of them over 2 µm of diffusion.

The count's rules give the threshold rows 17.72 µm, 18.65 µm and 16.09 µm of islands. With the 1 µm between the n and p segments of the middle row and the engine's row ends of 0.9 µm and 0.5 µm, the longest row comes to 21.05 µm against the 21.16 µm drawn. Most of the rest is the wider spacing that the engine keeps around the pfet_01v8_hvt islands. The new rows below therefore carry 1.4 µm of row ends on top of their islands.

### Stack band

Row A faces up and shares the threshold band's bottom VSS strip. Row B faces down onto the same gate channel, with its own VSS strip below it. The dummies are nfet_01v8_lvt fingers of 1.6/0.5 µm with their gates on VSS.

| Device | Row | W (µm) | L (µm) | Fingers | Island (µm) |
|---|---|---|---|---|---|
| DS1, S1, S2 and S3 in series, DS2 | A | 8 each, dummies 1.6 | 0.5 | 15 and 2 dummies | 14.04 |
| B1 to B4, BN1 and BN2 | A | 2 each | 1 | 6 | 8.13 |
| DU2, U3, U2 and U1 in series, DU1 at MEM | B | 8 each, dummies 1.6 | 0.5 | 15 and 2 dummies | 14.04 |
| OR, OL1 and OL2 | B | 1 each | 2 | 3 | 7.20 |
| C1, cascode | B | 2 | 0.5 | 1 | 1.08 |

A stack island is 2 × 0.29 + 17 × 0.5 + 16 × 0.31 = 14.04 µm. The bias nfets share one island as VSS, B1, IBIAS, B2, VSS, B3, IBIAS, B4, VSS, BN1, PB, BN2, VSS, and the loads as NA, OR, VSS, OL1, CG, OL2, VSS. C1 shares no diffusion net with its neighbours.

| Row | Islands | Island length (µm) | With the gaps (µm) | With the row ends (µm) |
|---|---|---|---|---|
| A | 2 | 22.17 | 22.44 | 23.84 |
| B | 3 | 22.32 | 22.86 | 24.26 |

Both rows are longer than the 21.16 µm of the threshold band, by 2.7 µm and 3.1 µm. Both have 2 µm of diffusion at their tallest (the bias nfets and C1), although the stack fingers are 1.6 µm.

The gate channel carries nine nets on four tracks. They are PD, S1 and S2 (row A's stack), IBIAS (the bias nfets), PD, I1 and I2 (row B's stack), NA (the loads), CG (the cascode) and VSS (the four dummies). Nets whose spans stand 0.6 µm apart share a track, as in the threshold band, which puts VSS with IBIAS, S1 with S2 and NA, PD with CG, and I1 with I2. Over row A run PD, S1, S2, IBIAS and PB on two tracks, and over row B MEM, I1, I2, NA, CG, D1 and IIN on two. The band needs 12 metal3 feeds at 0.65 µm pitch (PD, S1, S2, I1, I2, MEM, NA, IBIAS, CG, PB, D1 and IIN), besides VSS and TQ passing through to the threshold band.

### Converter band

Rows C and D are pfet_01v8 in one VDDA n-well. Row C faces up with its VDDA strip at the top, and row D faces down with its VDDA strip at the neuron's lower edge. The dummies DP1 and DP2 are 2/2 µm fingers with their gates and outer ends on VDDA.

| Device | Row | W (µm) | L (µm) | Fingers | Island (µm) |
|---|---|---|---|---|---|
| DP1, P3a and P1a | C | 2 each | 2 | 2 and 1 dummy | 7.20 |
| P2a and P2b | C | 2 each | 2 | 2 | 4.89 |
| P1b and P3b, DP2 | C | 2 each | 2 | 2 and 1 dummy | 7.20 |
| O1 and O2, OTA pair | D | 1 each | 1 | 2 | 2.89 |
| BP1, BP2, BT1 and BT2 | D | 2 each | 1 | 4 | 5.51 |

The copy islands run VDDA, DP1, TQ, P3a, VDDA, P1a, D1, then PD, P2a, VDDA, P2b, PD, then D1, P1b, VDDA, P3b, TQ, DP2, VDDA. The pair runs NA, O1, TAIL, O2, CG, and the bias pfets VDDA, BP1, PB, BP2, VDDA, BT1, TAIL, BT2, VDDA.

| Row | Islands | Island length (µm) | With the gaps (µm) | With the row ends (µm) |
|---|---|---|---|---|
| C | 3 | 19.29 | 19.83 | 21.23 |
| D | 2 | 8.40 | 8.67 | 10.07 |

Row C fits the threshold band's length within 0.07 µm. Row D fills less than half of it.

The gate channel carries five nets on three tracks. They are D1 (the six copy fingers), VDDA (the two dummies), VREF and IIN (the pair) and PB (the bias pfets), with VREF, IIN and D1 on one track. Over row C run TQ, D1 and PD on three tracks, and over row D NA, TAIL, CG and PB on two. The band needs 8 metal3 feeds (NA, VREF, IIN, TQ, CG, PB, D1 and PD).

### Heights of the new bands

| Part, from the top | Stack band (µm) | Converter band (µm) |
|---|---|---|
| Edge above the upper strip | shared with the threshold band | 0.45 |
| Upper row, strip centre to gate edge of the diffusion | 0.465 + 2.0 | 0.465 + 2.0 |
| Gate channel | 4 tracks, 0.81 + 3 × 0.46 + 0.81 = 3.00 | 3 tracks, 0.81 + 2 × 0.46 + 0.81 = 2.54 |
| Lower row, diffusion to strip centre | 2.0 + 0.465 | 2.0 + 0.465 |
| Edge below the lower strip | 0.45 | 0.45 |
| Band | 8.38 | 8.37 |

The stack band's VSS strip and the converter band's VDDA strip stand 0.9 µm apart across the edge of the VDDA n-well, the engine's 0.45 µm on each side of a strip.

### Neuron

| Band | Rows | Length (µm) | Height (µm) | Area (µm²) | Budget (µm²) |
|---|---|---|---|---|---|
| Threshold, measured | 3 | 21.16 | 15.35 | 325 | 150 |
| Stack units and converter nfets | 2 | 24.26 | 8.38 | 203 | 80 + 25 |
| Converter pfets | 2 | 21.23 | 8.37 | 178 | 55 |
| Rails, tap strips and channels | | | | 397, inside the bands above | 50 |
| Sum of the bands | 7 | | 32.10 | 706 | 360 planned, 400 at most |
| Bounding box | | 24.26 | 32.10 | 779 | 360 planned, 400 at most |

The stack band sets the neuron's width, so the bounding box adds 73 µm² of empty row ends to the sum of the bands. The stack units hold 28.1 µm of the stack band's 45.3 µm of islands and gaps, so they take about 126 µm² of the band against 80 µm², and the converter nfets about 77 µm² against 25 µm².

| Part | Threshold (µm²) | Stack (µm²) | Converter (µm²) | Neuron (µm²) | Budget (µm²) |
|---|---|---|---|---|---|
| Diffusion, 2 µm a row over the band's length | 127 | 97 | 85 | 309 | 310 for the devices |
| Tap strips and band edges | 49 | 33 | 39 | 121 | 50 together |
| Gate contacts and channel tracks | 149 | 73 | 54 | 276 | |
| Band | 325 | 203 | 178 | 706 | 360 |

The sum does not close under 360 µm², nor under 400 µm². The bands come to 706 µm² and the bounding box to 779 µm².

### What breaks the budget

The diffusion rows alone take 309 µm², close to the 310 µm² that the plan gives the devices, and the rails, tap strips and channels take 397 µm² against their 50 µm². That overhead breaks the budget. Beside its 2 µm of diffusion, each row spends 0.465 µm between its strip and the diffusion and 0.81 µm between the diffusion and the first channel track before any track is counted, so the rows stand at a pitch of 5.1 µm in the threshold band and 4.2 µm in the other two.

The threshold band as drawn is the largest single overrun, 325 µm² against 150 µm². With the other two bands and the rails, tap strips and channels exactly at their shares, it would still give 535 µm². The two new bands are each about twice their shares as well, so the threshold band at 150 µm² would still leave 531 µm².

### What would close it

At 21.16 µm of width, 360 µm² leaves 17.0 µm of height for seven rows, 2.43 µm a row. The engine's fixed height per row with a channel of one track is already 3.28 µm, and the seven rows' 137.1 µm of length (islands, gaps and row ends) would need 449 µm² at that pitch. So no count of tracks closes the plan with rows drawn by this engine at these sizes.

Closing needs rows near the 2.72 µm standard-cell height of the count above, with the gate contacts inside the row and every net on metal2 and metal3 over the diffusion instead of in gate channels. At that pitch the 137.1 µm of row length needs 373 µm², so the length must also come down to 132 µm with every row packed full. Row D now holds 10.1 µm of its 21.2 µm, and the stack rows are 3.1 µm longer than the threshold rows.

### Doubts

| Doubt | Effect on the count |
|---|---|
| The stack unit of 8/0.5 µm has a quarter of the 16/1 µm unit's gate area, beyond the halving that the mismatch estimate of the floor-plan review covered (about 7.8%). The size command has not judged L = 0.5 µm. At the present sizes this build's headroom table leaves PD 20 mV of margin at fs_cold. | None on the area, but the stack rows would grow if the unit returns to a larger area. |
| This build sizes the integrator's MIM at 3.45 µm by 3.45 µm with the present units, not 2.65 µm. Either fits over the stack band's 8.38 µm, and the compensation MIM's 5.28 µm metal3 plate fits over the converter band. | None while they stay inside the bands. |
| The MIMs' metal3 plates cover the left 3 µm to 6 µm of those bands, where the engine would place two of the stack band's feeds and five of the converter band's. Feeds moved right lengthen tracks. | One more channel track costs 0.46 µm of height, about 11 µm² a band. |
| With row B as listed, U1's drain stands near x = 14 µm, while the MIMs and the threshold band's MEM column are at the left end, so MEM runs about 13 µm along the stack band under its shield, and its metal3 cover blocks feeds. Row B mirrored (DU1, U1, U2, U3, DU2, then the loads and C1) has the same length and puts MEM at the left. | None on length. It also shortens PD's channel track. |
| DU1 must have both ends on MEM. An nfet_01v8_lvt dummy from MEM to VSS leaks into the membrane at ff_hot. | None, both ends are counted as contacted. |
| The dummies' gates need a VSS track in the stack band's channel and a VDDA track in the converter band's. | Counted. |
| The 0.9 µm between the stack band's VSS strip and the converter band's VDDA strip is the engine's allowance, not a checked minimum. The n-tap's well reaches 0.42 µm past the strip's centre and the p tap keeps 0.13 µm from it, about 0.64 µm in all. | Up to 0.26 µm of height, about 6 µm². |
| The count's steps are 0.29 µm, 0.31 µm and 0.27 µm, and the engine draws 0.30 µm, 0.30 µm and 0.28 µm. Placed by the engine's own place procedure, rows A to D come to 23.68 µm, 24.16 µm, 21.26 µm and 10.08 µm. | Within 0.16 µm of the count. |
| The track counts pack the nets by their spans on the counted rows. They were not drawn. | One more track in either channel adds about 11 µm². |
| The threshold band's feeds still turn up to the bus band for VTH, SPIKE, IBIAS, TQ and the supplies. Without the bus band they turn down into the stack band. | None counted. |
| Whether a row of 2 µm fingers fits 2.72 µm with its gate contacts and a share of a tap strip has not been tried. The count above assumed 1.75 µm of diffusion in that height. | The closing figure of 2.72 µm may be out of reach at 2 µm fingers. |

## Three bands as drawn

Every transistor of lif_neuron is drawn by one row engine (layout/rows.tcl), which also draws the threshold band, in eight rows under one set of channels and feeds. layout/floorplan.tcl lists the rows of each band (cells/lif_threshold.tcl, cells/lif_integrator.tcl, cells/lif_converter.tcl), places the two MIMs and judges the result against a frame of 24 µm by 40 µm. layout/tile.tcl stops with the band and the figure when a size makes a row longer or the bands taller than the frame, or would put the integrator's MIM over the threshold rows.

| Band | Rows | Length (µm) | Height (µm) | Area (µm²) | Counted (µm²) |
|---|---|---|---|---|---|
| Threshold | 3, as before | 23.6 | 15.35 | 362 | 325 |
| Stack | PD stack, integrator, converter nfets | 23.6 | 11.25 | 266 | 203 in two rows at 8/0.5 µm |
| Converter | copies, then the OTA pair and bias pfets | 23.6 | 11.99 | 283 | 178 |
| lif_neuron | 8 | 23.60 | 38.58 | 910.5 | 779 |

The heights are taken between the shared tap strips of the plan that layout/floorplan.tcl prints for the sizes of commit 3f03e7b. The threshold rows are as before, but the stack rows set the neuron's width, so the band spans 2.4 µm more. The converter band ends in the gate channel of its lower row.

The gates take 201.4 µm² of W·L (96.0 µm² in the six stack units, 20.8 µm² in the six dummy fingers and 84.6 µm² in the other 57 devices), and the two MIMs 34.6 µm² of capm (the integrator's 3.1 µm by 3.1 µm and the compensation MIM's 5 µm by 5 µm). The neuron takes 4.5 times its gate area.

### Stack units

A shrink of the stack units at constant W/L was the plan (F2 in the design review of the compact floor plan). The size command's headroom table refused it at every length tried, because the kit's shorter channels have a higher threshold that more than undoes the W/L kept:

| Unit | W/L | Gate area (µm²) | V(PD) at fs_cold | Margin at fs_cold | Margin at ss_cold |
|---|---|---|---|---|---|
| 8/0.5 µm, five fingers of 1.6 µm | 16 | 4 | 1.553 V | −0.083 V | −0.051 V |
| 11.2/0.7 µm, seven fingers of 1.6 µm | 16 | 7.8 | 1.499 V | −0.029 V | 0.000 V |
| 16/1 µm, five fingers of 3.2 µm | 16 | 16 | 1.450 V | +0.020 V | +0.049 V |

The margins are the size command's at the full-scale current that each unit's characterisation gave (61.9 nA to 63.7 nA), with VDDA − V(PD) of at least 0.15 V needed. The units stay 16/1 µm, drawn as five fingers so that the three units of a stack share one diffusion. They fill the stack rows, so the converter's nfets stand in a third row of the band rather than beside them, and each stack row ends in one dummy finger of the unit's width and length rather than a whole dummy unit.

### Copies and mismatch

The pfet copies shrank from 4/4 µm to 4/2 µm, half the gate area, each drawn as two fingers of 2 µm about the array's centre. On the build of commit 3f03e7b the signoff run's 40 fixed seeds gave a spread of 6.46% and `signoff sim signoff/neuron.toml mc --corner tt --samples 200 -j 6` gave 6.11% (sigma 42.1 kHz, samples from 0.581 MHz to 0.798 MHz), against 4.66% and 4.65% on attempt 5 and the 10% row. The rise follows the copies' gate area, whose mismatch sets the input current's copy into PD.

### Closing the row

The count above shows the way. Rows near the 2.72 µm standard-cell height with their gate contacts inside the row and the nets on metal2 and metal3 over the diffusion, instead of rows of about 4 µm beside gate channels of three to seven tracks, and rows packed full. The row engine draws neither, so the threshold band, which already fills 362 µm² of the 400 µm², would have to be drawn that way too. The row stays open at 910.5 µm².

## The row

lif_row places four lif_neuron cells side by side at the neuron's width of 23.8 µm, each over its synapse, and draws no second copy of the neuron. The neuron's feeds of VDD, VSS, VDDA, IBIAS, VTH, VREF and SPIKE run on to its top edge, where metal4 buses across the four neurons take the shared nets, and IIN and VSS run down to the synapse. That cost the neuron two more feeds (VTH and VREF, whose tracks had no feed before) and one channel track, and its wells now reach its sides so that neighbours' wells merge, which together made it 23.8 µm by 39.17 µm, 932.2 µm² (attempt 8). The synapse is drawn by the same row engine in three rows under its neuron (the 8-unit leg, then the unit diode and the other legs, then the four switches), 9.37 µm tall.

| Part | Width (µm) | Height (µm) | Area (µm²) |
|---|---|---|---|
| Four neurons | 95.2 | 39.17 | 3729 |
| Four synapses with the IUNIT bus | 95.2 | 9.37 | 892 |
| lif_row | 95.2 | 48.53 | 4620.5 |

The row's limit is 2000 µm², of which the architecture gives each synapse about 100 µm² beside four neurons of 400 µm². At 932 µm² a neuron, the four neurons alone take 3729 µm², so the row misses its limit for the neuron's reasons above, and the synapses at 223 µm² each are twice their share, mostly the sixteen units of 1.48/2 µm that the matching budget asks for.

