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

## Result on the current layout

The layout is built from branch i10 at commit 6ccc65d (`make JOBS=3`). The i11-check branch leaves the layout code unchanged. `make check-shield` takes about half a second and fails. It finds 34 MEM shapes (li 9, metal1 13, metal2 7, metal3 1, capm 1, metal4 3), 70 VSS and 29 VDD shapes on the covering layers, and 2 MEM shapes on poly that the rule leaves out.

| Layer | Uncovered piece (µm) | Area (µm²) | MEM shape beside it |
|---|---|---|---|
| li | 1.215 −2.255 1.985 −1.595 | 0.5082 | drain contact at x = 1.6 in the top threshold row |
| li | 2.315 −2.255 3.085 −1.595 | 0.5082 | drain contact at x = 2.7 in the top threshold row |
| li | 3.415 −2.255 4.185 −1.595 | 0.5082 | drain contact at x = 3.8 in the top threshold row |
| li | 0.665 −26.450 1.150 −23.845 | 1.2634 | drain contact at x = 1.05 in the integrator row |
| m2 | −0.050 −3.185 0.000 −2.325 | 0.0430 | MEM track of the top threshold row, from x = 0.25 |
| m2 | −0.050 −5.995 0.000 −5.135 | 0.0430 | MEM track to stage 1's gates, from x = 0.25 |
| m2 | −0.050 −23.520 0.000 −22.660 | 0.0430 | MEM track of the integrator row, from x = 0.25 |
| m3 | −0.095 −23.635 0.000 −22.545 | 0.1036 | island pad of the metal2 to metal4 stack, from x = 0.205 |
| capm | 1.800 −20.435 5.500 −20.290 | 0.5365 | MIM top plate, 2.10 −23.69 5.20 −20.59 |
| capm | 1.800 −23.990 5.500 −23.845 | 0.5365 | MIM top plate, same |
| m4 | −0.050 −23.590 0.000 −22.590 | 0.0500 | strap from the island to the top plate, from x = 0.25 |

The uncovered area is 4.1436 µm² in 11 pieces, of four kinds.

- The drain contacts of the reset switch and the leak pfet in the top threshold row reach 0.36 µm above the VSS metal3 cover, which stops at y = −2.255.
- The integrator row's leftmost drain contact, at x = 0.965 to 1.135, lies just left of the VSS plate, which starts at x = 1.15, and runs below the metal5 cover, which stops at y = −23.845.
- MEM's metal2 tracks, its metal4 strap and its metal3 island pad start 0.25 µm (the pad 0.205 µm) from the cell's left edge, where every cover starts.
- The metal5 cover passes the MIM's capm by only 0.155 µm above and below it.

With the mem_short fault applied to a scratch copy of the layout, the check stops with `MEM is one net with VSS`.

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
- `make test` lists check-shield as a prerequisite, so tests/all.tcl does not run under `make test` until the layout closes the shield. It still runs on its own as `tclsh tests/all.tcl`.
