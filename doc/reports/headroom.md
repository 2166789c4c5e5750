# Headroom and input loop of the first cut

The first-cut neuron (sizer/sizes/first_cut.tcl, N = M = 3, stack unit nfet_01v8_lvt 16/1 in four fingers, full scale 60 nA) was run on its schematic at the six locked corners by `tclsh benches/study/run.tcl headroom` and `tclsh benches/study/run.tcl loop`, which run the decks benches/study/headroom.sp and benches/study/loop.sp with the kit's combined models, one ngspice thread and one folder each under build/study/. Every figure below comes from those two runs of the first-cut netlist (`make netlist SIZES=tests/cases/first_cut.tcl`, with the decks' input points then edited in). The sized neuron's own headroom table, from the same kind of sweeps, is printed by the size command into build/sizer/size.txt. Resistor and capacitor corners do not move an operating point and were left at their typical values here.

## Margins

The table gives each margin of the headroom budget at 6 nA (10% of full scale) and 60 nA (full scale). PD is the top of the predistortion stack and must stay 0.15 V under VDDA for the pfet copy. The MEM row is V_TH − V(I1) − 0.1 V, where I1 is level M − 1 of the integrator, so any positive number meets the bound. The cascode gate (CG) must lie inside the OTA's output range, taken as 0.1 V above VSS and 0.1 V under the OTA's tail node. The smaller of the two CG margins is shown.

| Corner | PD margin at 6 nA / 60 nA (V) | MEM margin at 6 nA / 60 nA (V) | CG at 60 nA (V) | CG margin at 6 nA / 60 nA (V) |
|---|---|---|---|---|
| tt | 0.969 / 0.701 | 0.589 / 0.423 | 0.815 | 0.326 / 0.236 |
| ss_cold | 0.412 / 0.204 | 0.356 / 0.226 | 0.909 | 0.326 / 0.253 |
| ff_hot | 1.492 / 1.169 | 0.801 / 0.600 | 0.735 | 0.341 / 0.235 |
| fs_cold | 0.383 / 0.175 | 0.338 / 0.208 | 0.923 | 0.257 / 0.184 |
| sf_cold | 0.591 / 0.381 | 0.466 / 0.335 | 0.854 | 0.411 / 0.337 |
| fs_hot | 1.308 / 0.988 | 0.688 / 0.489 | 0.790 | 0.255 / 0.149 |

Every margin is positive. The smallest PD margin is 0.175 V at fs_cold, as the plan expected for the corner where the nfet_01v8_lvt stacks stand highest. The CG margin is smallest at fs_hot, where the OTA's tail node sits lowest (1.04 V) while the cascode needs 0.79 V on its gate. The referenced stage 1 meets the MEM row at every corner, so the fallback to M = N = 2 with an inverter as stage 1 was not needed.

## Loop gain

The loop was broken at the cascode gate with a 1 GH inductor that keeps the operating point and a 1 kF capacitor that injects the test signal on the cascode's side, and the loop gain was read as the OTA output over the injected gate voltage. IIN carries 10 fF to ground as an estimate of the row's four synapse legs. The input currents are the row's weight codes 1, 8 and 15 (4 nA, 32 nA and 60 nA for a 60 nA full scale) and 10% of full scale (6 nA). The plan asks for tt, ss_cold and ff_hot; all six corners were run.

| Corner | Unity gain (kHz) | Phase margin at 4 nA / 6 nA / 32 nA / 60 nA (degrees) |
|---|---|---|
| tt | 160 to 163 | 69.3 / 70.9 / 73.4 / 73.6 |
| ss_cold | 162 to 163 | 71.0 / 72.3 / 74.4 / 74.6 |
| ff_hot | 164 to 168 | 67.1 / 68.9 / 71.9 / 72.2 |
| fs_cold | 164 to 167 | 71.1 / 72.4 / 74.5 / 74.7 |
| sf_cold | 163 to 164 | 71.1 / 72.4 / 74.5 / 74.7 |
| fs_hot | 162 to 165 | 67.1 / 68.9 / 72.0 / 72.3 |

The least phase margin is 67.1° at weight code 1 at ff_hot and fs_hot, against the 45° that the plan requires. The loop crosses unity at about 160 kHz, set by the OTA's transconductance at its 5 nA tail over the 5 µm × 5 µm MIM at CG, while the second pole at IIN rises with the input current, which is why the margin is least at the smallest code. The loop was run on the schematic only. The step of the input on the extracted neuron is not built yet and stands in signoff/pending.
