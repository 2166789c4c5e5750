# MEM shield check

MEM integrates input currents of a few nA to about 70 nA on about 50 fF, so charge coupled into it from a moving neighbour shows up as rate error. Its wiring therefore runs under a supply shield. RC extraction reports the capacitance of each piece of MEM but cannot tell whether the other plate is a quiet supply, and layout/check_shield.tcl exists to catch a missing or short shield.

## Rule

Every piece of MEM's wiring on li, metal1 to metal4 and capm must be covered by VSS or VDD on a metal layer above its own, with at least 0.3 µm of overlap on each side. For capm, the integrator MIM's top plate, the covering layers are metal4 and metal5. In practice the VSS metal5 over the MIM covers capm and MEM's metal4 strap. MEM on metal5 would have no layer above it, so any such piece counts as uncovered.

## What the check reads

`make check-shield` runs the check under Magic on build/gds/lif_neuron.gds and prints its own lines from build/shield/check.log. Another layout is given by `::shield_layout` or SHIELD_LAYOUT (a .gds is read with `gds read`, a .mag is loaded), its top cell by `::shield_cell` or SHIELD_CELL, and the folder for its scratch cells by `::shield_run` or SHIELD_RUN.

Before reading the layout, the check paints each judged layer into a scratch cell and reads it back through the CIF layer that it uses (LI, MET1 to MET5, CAPM and POLY). A missing type or a style that makes nothing from it stops the check, because Magic reports an unknown name only on its console.

The nets come from the labels MEM, VSS and VDD in the top cell. For each label the check takes the label's own layer, selects the net of that layer under the label through the whole hierarchy (`select net`), saves the selection as a flat cell and reads that cell's shapes layer by layer as CIF feedback. The layer matters because MEM's label on metal2 lies under the VSS metal3 plate, and an unrestricted selection could trace either net. A missing VSS or VDD label is reported and skipped, as long as one supply is found.

The check fails, with a message, when:

- the layout file is missing, cannot be read or holds no cell of the given name,
- a judged layer is unknown to the tech,
- the top cell has no MEM label, or no MEM shape lies under it on the label's layer,
- MEM has no shape on any judged layer,
- neither VSS nor VDD is found,
- MEM's traced net carries a VSS or VDD label of the top cell, that is, MEM is shorted to a supply.

## How coverage is computed

For each judged layer, every MEM shape is grown by 0.3 µm on every side and painted into a scratch cell. Every VSS and VDD shape on the covering layers is then erased from it, and what remains is uncovered. Touching remains merge into one piece, which is printed with its layer, its bounding box in µm, its area in µm² and the first MEM shape that it borders. Magic paints and erases on its internal grid (5 nm here), so the sums are exact and a cover with exactly 0.3 µm of overlap passes. The check ends with `shield: N MEM shapes, uncovered area A um2` and then `shield: PASS` or `shield: FAIL`, exiting 1 on a failure.

Magic exits 0 when a script stops on a Tcl error. The check therefore catches every error itself and prints a FAIL line, and the make target passes only when Magic exits 0 and the last line is `shield: PASS`.

## Result on the layout

On the build of branch i11 at commit 585e472, `make check-shield` passes. It finds 34 MEM shapes (li 9, metal1 13, metal2 7, metal3 1, capm 1, metal4 3), 70 VSS and 29 VDD shapes on the covering layers, and 2 MEM shapes on poly that the rule leaves out, and prints `shield: 34 MEM shapes, uncovered area 0.000000 um2` and `shield: PASS`.

The first run, on the three-band layout as it stood at commit 6ccc65d, failed with 4.1436 µm² in 11 pieces of four kinds, each mended in the layout code:

| Pieces | Cause | Mended by |
|---|---|---|
| li, three drain contacts of the reset switch and the leak pfet in the top threshold row, 0.508 µm² each | the VSS metal3 cover ended 0.5 µm past MEM's tracks and gate pads, short of the contacts' li, which spans the 2 µm fingers | the cover's extent is taken from every MEM piece, the contacts' li included, plus 0.3 µm |
| li, the integrator row's leftmost drain contact, 1.263 µm² | it stood left of the VSS plate, which must keep 0.4 µm from MEM's metal3 island, and below the metal5 cover | metal5 reaches 0.3 µm past every MEM piece under the plate |
| metal2, metal3 and metal4 pieces at the cell's left edge, 0.043 µm² to 0.104 µm² | MEM's column stood 0.45 µm from the edge, so its pieces began 0.205 µm to 0.25 µm in from every cover | the column moved to 0.55 µm, with the plate, the island's clearances and the MIM moved along |
| capm, above and below, 0.537 µm² each | metal5 passed the capm by 0.155 µm | metal5 reaches 0.3 µm past the capm |

With the mem_short fault applied to a scratch copy of the layout, the check stops with `MEM is one net with VSS`.

## Faults

Two [[fault]] entries of signoff/neuron.toml build the layout with a patch and run `make check-shield`, which must fail with `shield: FAIL`. tests/faults/shield_removed.patch leaves out the metal3 strip over MEM's metal2 column in the stack band, and the check names a metal2 piece of 4.33 µm². tests/faults/mim_cover_removed.patch leaves out the VSS metal5 over the integrator MIM, and the check names capm and metal4 pieces of 31.7 µm² in all. Both results come from runs of the tile and the check under Magic on the sizes of the build above, outside signoff; the signoff run catches both as its fault entries.

## Tests

tests/unit/shield.test runs the check under Magic on small hand-written cells in tests/cases/shield, one run per case, in about 7 s for all 21.

| Case | Expected |
|---|---|
| metal2 under VSS metal3, 0.3 µm on every side | pass |
| the same with 0.29 µm on one side, also read back as GDS | fail, a 0.009 µm² sliver |
| the cover on a signal net, with VSS elsewhere | fail, 2.34 µm² |
| the VSS plate on metal1 below the wire | fail, 2.34 µm² |
| MEM partly in a child cell, the cover in another child | pass |
| MEM partly in a child cell past the cover | fail, the piece in the top cell's coordinates |
| two uncovered pieces of 0.09 µm² and 0.18 µm², in both orders | fail, both listed, 0.27 µm² in all |
| MIM capm and metal4 under VSS metal5 with 0.3 µm | pass |
| metal5 0.29 µm past capm on one side | fail on capm |
| a VDD cover and no VSS label | pass, the missing label named |
| no VSS or VDD label | fail |
| MEM joined to the VSS plate by a via2 | fail |
| no MEM label, or a MEM label only in a child cell | fail |
| a MEM label on metal2 with only VSS metal3 under it | fail |
| a MEM net on poly only | fail |
| a missing layout, a file that is no GDS stream | fail |
| the check run with Magic's minimum tech | fail, no locali |

## What the check does not cover

- The nets are traced from the first label of each name in the top cell. A second MEM label on a disconnected piece is ignored, and so is any MEM wiring cut off from the labelled piece. A VSS or VDD shape that reaches its net only through the substrate or through a cell outside the layout does not count as a cover.
- VDDA, the converter's supply, is not accepted as a cover, since the rule names VSS and VDD only.
- MEM's poly (stage 1's gates) and diffusion (the drains) are not judged. The two poly shapes are counted and named in the output.
- The screen below the MIM, its VSS metal3 plate, is not checked, nor is lateral coupling from a signal on the same layer beside MEM.
- Coverage is the union of every supply shape on every layer above, so a metal5 plate over li counts as much as metal1 would, and a cover stitched from VSS and VDD pieces passes.
- The grow is square, so a corner needs 0.3 µm in x and in y, not 0.3 µm along the diagonal. Two MEM shapes of one layer less than 0.6 µm apart need the gap between them covered too.
- Shapes are read through the gdsii CIF style. A change of that style changes what the check sees, although the probe stops it when a layer is no longer produced.
- A supply short is found only through the top cell's labels in MEM's traced net. A short through a device or an unlabelled net is not found here. LVS finds it.
- Piece coordinates are bounding boxes, and the MEM shape named beside a piece is the first one it touches, which may be a fragment of a longer wire.
- Only lif_neuron is checked. lif_row holds four MEM nets, which one label name cannot tell apart.
