Design review
=============

The design review of the plan gave findings R1 to R10. They are kept here with the test or run that covers each one in this project. A finding is closed only where its covering test or run exists and passes. The Exists column says whether that test or run has been built, and where it has, which part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 20 6

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
     - Exists
   * - R1
     - critical
     - MEM headroom at the cold 1.62 V corners. An inverter as stage 1 trips below the integrator's second level, so the top device leaves saturation and the full-scale rate collapses.
     - Stage 1 is a referenced nfet_01v8 comparator against the VTH pin. Its output rests high, because a five-transistor stage with an nfet pair reaches the rail only on that side, and it drives a pfet against a sink of a few nanoamperes, which keeps the next stage out of through current while the output creeps down to about 1 V. fs_cold is a locked corner.
     - benches/study/headroom.sp at six corners (doc/reports/headroom.md), the rate bench at ss_cold, fs_cold and sf_cold in signoff, and the headroom table of the size command, which stops on a negative margin (tests/unit/size.test has a case 10 mV past each bound).
     - yes
   * - R2
     - critical
     - Input loop with two high-impedance nodes rings in the spike band, hidden by an ideal source on IIN.
     - Regulated cascode input with the OTA compensated by a 5 µm × 5 µm MIM at the cascode gate.
     - The loop check in make test (benches/study/loopcheck.tcl): phase margin of at least 45° on the schematic at tt, ss_cold and ff_hot at 6 nA, 60 nA and the currents of weight codes 1, 8 and 15 from an ideal source, again with the input fed by lif_synapse itself at codes 1, 8 and 15 (benches/study/loop_row.sp), and an input step from 6 nA to 60 nA on the extracted neuron that overshoots by at most 10%. The first cut gave 67.1° and 2.03%, both at ff_hot. On the three-band layout of branch i12-layout the ideal source gives 67.1° at ff_hot, the synapse between 69.6° and 73.6°, and the step 2.68% at ff_hot. A margin or an overshoot that reads nan or inf fails the check, and so does a code outside 1 to 15 (tests/unit/loopcheck.test).
     - yes
   * - R3
     - major
     - The N condition returns 4 for a 3-high stack when η is fitted on one grounded device, and cutting both stacks to 1 breaks no row.
     - η fitted per level on VSS-referenced stacks, the integrator has its own height M, the fault cuts the predistortion stack alone, rate points with fewer than two complete spikes read zero.
     - tests/unit/size.test (the fitted 3-high stacks give 3 at every corner, and no self-consistent height stops size), the fault entries stack_cut_linearity and stack_cut_rate in signoff, both caught, and the zero-rate rule in tests/unit/spikes.test.
     - yes
   * - R4
     - major
     - A minimum-width reset switch still restores MEM inside a self-timed pulse, so the fault passes the rate row.
     - Stage 4 is a NAND one-shot whose release follows a fixed delay, fast to fall and slow to rise. The size command counts the reset fingers for a restore time under a third of the pulse at every corner and stops unless one finger of minimum width leaves MEM at least 0.1 V low after the pulse. On the extracted leaf cells of the build of main at 2d4e861 the pulse is 0.55 ns (ff_hot) to 1.11 ns (ss_cold), the switch's five fingers of 1/0.25 µm restore MEM in 0.17 ns to 0.31 ns, and a minimum-width finger leaves MEM 0.189 V (fs_cold) to 0.323 V (ff_hot) low (build/sizer/size.txt). signoff's fault run with one minimum-width finger fails rate_fs.
     - Fault reset_min_width against spec:rate_fs, reset_level_v and t_ref_ns printed by the rate bench.
     - yes
   * - R5
     - major
     - Energy at ff_hot and fs_hot exceeds 2 pJ with a weak inverter stage 1 and a 0.45 µA converter.
     - Stage 1's tail is 1 nA from IBIAS at rest plus two copies of the input current while the neuron integrates, the OTA tail is 5 nA, and stage 1 drives O1 through a pfet against a small sink instead of an inverter (doc/reports/energy.md). The row holds at every corner in the sign-off run of commit 7e0f140 in doc/datasheet.md, at worst 1.9534 pJ at fs_hot.
     - The energy bench at every corner in signoff, tests/unit/rates.test (a synthetic span against a hand figure, and swapped supplies fail), and the tt comparison of the energy study, where the supplies' average currents over the span reproduced the bench's figure.
     - yes
   * - R6
     - major
     - Idle power measured on one supply pin includes the converter.
     - Separate VDD and VDDA pins.
     - Idle bench at every corner in signoff (idle_nw from VDD, converter_ua from VDDA). The hand comparison of converter_ua and the swapped-pin case are not built yet.
     - bench yes, comparison no
   * - R7
     - major
     - C_mem under-counted, so the rate falls short of 1.2 MHz.
     - C_mem counts every capacitance of MEM, the MIM is the remainder, full scale is chosen at the slowest corner.
     - checks/lifcheck.tcl in CI after signoff, which brackets every reported rate from C_mem and the membrane current that hold runs measure on the extracted netlist, each waveform's swing and T_ref, and compares C_mem with the extracted MIM, coupling and devices. The rate bench at ss_cold with cap high.
     - yes
   * - R8
     - minor
     - Signed error figures meet a lone max by being negative.
     - Error figures are printed as magnitudes.
     - The accuracy bench prints predict_err_pct as a magnitude, with the predicted and the simulated rate of each point beside it so that the log shows the sign (tests/unit/rates.test has rates 10% under and 10% over). The model bench is not built yet.
     - accuracy yes, model no
   * - R9
     - minor
     - Row isolation bench blind to small pull-downs when MEM starts at VDD.
     - The isolation bench starts every MEM just above V_TH.
     - row isolation bench
     - no
   * - R10
     - minor
     - Leakage mirrored onto MEM makes the neuron fire at zero input at ff_hot.
     - A leak device mirrored from IBIAS pulls MEM toward VDD, and the idle bench also holds MEM at the nominal V_TH and counts a spike when the net current there does not pull MEM up.
     - Idle bench at every corner (idle_spikes and leak_pa), tests/unit/spikes.test for the held point.
     - yes

Second review
-------------

Three cases were found later by reading the plan and the specification. Each was simulated on the first cut, and each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A plain one-shot gives no edge when MEM starts below V_TH at power-up, so the neuron never fires.
     - The NAND one-shot retriggers after a slow release delay for as long as stage 3 stays fired, and the reset pulse forces stage 1's output back, so stage 1 is armed again when the pulse ends. At ss_cold the converter needs about 4.5 µs after the supplies settle before the first spike (schematic run), because the IBIAS node and the OTA output charge from a few nA.
     - The powerup bench and row of signoff/neuron.toml: supplies from 0 V in 1 µs, every node at 0 V, full-scale input, at least two complete spikes in 20 µs at every corner.
   * - 2
     - No leak device is named, so an integrator that leaks more than the reset switch's off current fires at zero input, and a short idle window never shows it.
     - A pfet mirror from IBIAS sources about 0.2 nA to 0.7 nA into MEM. The idle bench also holds MEM at 1.2 V with stage 1 at rest and counts one spike where the net current does not pull MEM up.
     - The idle bench and the leak_at_threshold row (at least 1 pA toward VDD at every corner), and tests/unit/spikes.test for the held point.
   * - 3
     - SPIKE had no stated load or width. With 100 fF on it, the first cut's 2 µm output pfet reached only 1.17 V at ss_cold (72% of VDD), so spikes were lost.
     - The port table promises at most 100 fF and at least 0.4 ns at half of VDD. The SPIKE buffer is tapered to a 6 µm pfet, every bench loads SPIKE with 100 fF, and the spike counting refuses a narrower pulse.
     - Every bench deck, and tests/unit/spikes.test with pulses of 0.39 ns and 0.41 ns.

Review of the compact floor plan
--------------------------------

Findings F1 to F3 come from the plan's design review, section "Review of the compact floor plan", which worked from the kit's rules by arithmetic, with no simulation. They are kept here with the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 20 6

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
     - Exists
   * - F1
     - critical
     - The first cut's 64 devices do not fit the budget. The few-nA sinks of 4 µm and 8 µm length alone need about 20 µm of row, and an interdigitated stack array needs diffusion breaks between units.
     - Every band is counted device by device before it is drawn. The few-nA sinks of the threshold band are mirrored from an IBIAS diode of W/L = 8, so T0 and T6 are 1.26/1 µm (3/16 of IBIAS) and L1 is 0.42/1 µm (1/19). Each stack is one row of whole units sharing diffusion.
     - The counts in doc/reports/area.md: the threshold band (131.6 µm² against 150 µm², drawn at about 329 µm²) and the three bands of the compact floor plan (706 µm², 779 µm² as a bounding box, which does not close under 360 µm²). lif_neuron.area_um2 in the signoff run of the build of commit 3f03e7b (910.5 µm², attempt 7). tests/unit/floorplan.test with sizes files just inside and just past the frame that layout/tile.tcl enforces.
     - all three bands counted and drawn; the count did not close, and the row stays open
   * - F2
     - major
     - Halving a stack unit's W at L = 1 µm raises V(PD) by about 92 mV at −40 °C, while fs_cold has 15 mV of PD margin at 16/1.
     - Stack units shrink at constant W/L only, and the size command's headroom table judges every shrink at every corner.
     - The headroom table of the size command, which stops on a negative margin, and tests/unit/size.test with a case 10 mV past each bound. The shrinks to 8/0.5 µm and 11.2/0.7 µm at W/L = 16 were tried and stopped at fs_cold (−83 mV and −29 mV, doc/reports/area.md, Stack units), so the units stay 16/1 µm with +20 mV. The rate bench at fs_cold in signoff.
     - yes, shrinks tried and refused
   * - F3
     - major
     - With MEM on the MIM's metal3 plate, the VSS capm plate sits inside it, so the shield rule fails on a clean layout or the check must exempt the MIM.
     - MEM is the capm top plate, strapped on metal4 and covered by VSS metal5, with the larger metal3 plate on VSS below it.
     - tests/unit/netlist.test (netlist-mim-plates) for the plate order in the schematic, and lvs in the signoff run, which matches the capm and metal3 plates terminal by terminal. `make check-shield` (layout/check_shield.tcl, run by make test) on the built layout, with the cases of tests/unit/shield.test, and the fault entries shield_removed and mim_cover_removed of signoff/neuron.toml, which remove the metal3 strip over MEM's column and the metal5 over the MIM (doc/reports/shield.md).
     - yes

Review of the three-band layout
-------------------------------

One reviewer who had no part in the three-band layout (branch i10 at 2093ab3) judged it from shared/architecture.md, the locked limits and a description of the change with its code. The reviewer built it, ran the benches, the faults and the crossings, traced MEM with a KLayout script and edited copies of the schematic and layout to probe LVS. Nine findings came back, each with its case. G1 and G2 were mended before the change landed, the others stand as listed misses.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 20 6

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
     - Exists
   * - G1
     - critical
     - `signoff run signoff/neuron.toml --only faults` failed on mem_short, because the characterisation's probe of lif_neuron now shares the neuron's drawing and the short stopped the build in the probe's extraction.
     - The short is planted in layout/tile.tcl alone, which the probe does not use, and the tile script names the project's files by relative paths, so that a fault's copy tiles its own patched layout.
     - The faults check of the signoff run (mem_short caught by lvs) and tests/unit/floorplan.test (floorplan-tile-script).
     - yes
   * - G2
     - major
     - Eleven pieces of MEM lacked 0.3 µm of supply cover: the integrator MIM's capm (0.155 µm of metal5), MEM's metal2, metal3 and metal4 at the left edge (0.205 µm to 0.25 µm), DU1's outer contact and the reset switch's drain straps (no cover).
     - Closed in the layout by issue 11: MEM's column 0.1 µm further in, the metal3 cover over MEM's contacts as drawn, metal5 0.3 µm past the MIM and MEM's pieces under the plate.
     - `make check-shield` in make test and the shield fault entries (doc/reports/shield.md).
     - yes
   * - G3
     - major
     - The floor plan was drawn before its count closed (706 µm² of bands against 360 µm²), and the tile's frame of 24 µm by 40 µm accepts 960 µm², 2.4 times the row.
     - None within this release. The frame bounds the drawn bands so that a size cannot grow them unseen, and the area row stays open with its figure.
     - doc/reports/area.md (count and attempts 6 and 7), signoff/pending, tests/unit/floorplan.test for the frame.
     - listed miss
   * - G4
     - minor
     - LVS passes with DS2 or DU2, the all-VSS dummies, deleted from the schematic or with their poly cut in the layout, because a device with every terminal on VSS drops out of the comparison.
     - None. A dummy at the VSS end has no other net to stand on without carrying current.
     - None; DU1 and DP1 are seen by LVS.
     - listed miss
   * - G5
     - minor
     - Energy at fs_hot is 1.943 pJ nominal, and 40 mismatch samples give 1.882 pJ to 2.017 pJ, three of them over 2 pJ. fs_hot with the high-MIM models gives 1.982 pJ.
     - None. The energy row is judged at the nominal corners, where it holds.
     - The energy row of the signoff run.
     - listed weakness
   * - G6
     - minor
     - Each reset kicks PD up by about 35 mV through U1's gate-drain capacitance, so VDDA − V(PD) falls to 0.130 V for about 100 ns of the 610 ns period at fs_cold and full scale, under the headroom table's 0.15 V.
     - None. A 100 mV rise of VDDA moves the rate by 0.8%, so the copy still works through the kick.
     - None.
     - listed weakness
   * - G7
     - minor
     - With PD fed a current in the characterisation, the prediction's error moved from the 10% point to full scale, over-predicted by 5.1% to 9.3%, so full scale is sized low and rate_fs at fs_hot fell from 1.169 MHz to 1.136 MHz. The architecture's wording has K2 fitted with the integrator's gate driven by a voltage.
     - None. The accuracy row holds at 9.27%, and rate_fs holds.
     - The accuracy and rate rows of the signoff run.
     - listed weakness
   * - G8
     - minor
     - The pfet copies are common-centroid in finger order but not in x: the islands fall as DP1 P3 P1, then P2 P2 P1, then P3 DP2, so P1's centroid lies 0.29 µm from P2's and P3's.
     - None yet. The row engine joins fingers greedily into islands, which a symmetric break would need to override.
     - tests/unit/floorplan.test (floorplan-centroid) checks the finger order only.
     - listed miss
   * - G9
     - minor
     - The converter nfets stand in a third row of the stack band, not beside the stack rows, each stack row ends in a dummy finger, not a dummy unit, and the mismatch spread at fs_cold rose from 5.70% to 7.88% on 40 seeds (7.46% on 200), near the 8% that the architecture allows for the shrink.
     - Stated in doc/reports/area.md. The mismatch row is judged at tt, where it holds at 6.46%.
     - The mc row of the signoff run.
     - listed weakness

Findings on the extracted neuron
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 20 6

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
     - Exists
   * - H1
     - minor
     - After a zero input the neuron stays silent for microseconds, then fires above its steady rate.
     - None. The datasheet states it.
     - None. The step check starts from 6 nA.
     - listed weakness
