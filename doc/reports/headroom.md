# Headroom and input loop of the first cut

The first-cut neuron (sizer/sizes/first_cut.tcl, N = M = 3, stack unit nfet_01v8_lvt 16/1 in four fingers) was run on its schematic at the six locked corners by `tclsh benches/study/run.tcl headroom` and `tclsh benches/study/run.tcl loop`, which run the decks benches/study/headroom.sp and benches/study/loop.sp with the kit's combined models, one ngspice thread and one folder each under build/study/. Every figure below comes from those two runs. Resistor and capacitor corners do not move an operating point and were left at their typical values here.

## Margins

The table gives each margin of the headroom budget at 5 nA (10% of full scale) and 50 nA (full scale). PD is the top of the predistortion stack and must stay 0.15 V under VDDA for the pfet copy. The MEM row is V_TH − V(I1) − 0.1 V, where I1 is level M − 1 of the integrator, so any positive number meets the bound. The cascode gate (CG) must lie inside the OTA's output range, taken as 0.1 V above VSS and 0.1 V under the OTA's tail node. The smaller of the two CG margins is shown.

| Corner | PD margin at 5 nA / 50 nA (V) | MEM margin at 5 nA / 50 nA (V) | CG at 50 nA (V) | CG margin at 5 nA / 50 nA (V) |
|---|---|---|---|---|
| tt | 0.990 / 0.723 | 0.603 / 0.436 | 0.808 | 0.333 / 0.243 |
| ss_cold | 0.429 / 0.221 | 0.367 / 0.236 | 0.902 | 0.332 / 0.259 |
| ff_hot | 1.518 / 1.195 | 0.901 / 0.644 | 0.727 | 0.349 / 0.244 |
| fs_cold | 0.399 / 0.192 | 0.366 / 0.251 | 0.917 | 0.262 / 0.190 |
| sf_cold | 0.607 / 0.398 | 0.477 / 0.346 | 0.848 | 0.416 / 0.343 |
| fs_hot | 1.333 / 1.013 | 0.811 / 0.545 | 0.781 | 0.263 / 0.158 |

Every margin is positive. The smallest PD margin is 0.192 V at fs_cold, as the plan expected for the corner where the nfet_01v8_lvt stacks stand highest. The CG margin is smallest at fs_hot, where the OTA's tail node sits lowest (1.04 V) while the cascode needs 0.78 V on its gate. The referenced stage 1 meets the MEM row at every corner, so the fallback to M = N = 2 with an inverter as stage 1 was not needed.

## Loop gain

The loop was broken at the cascode gate with a 1 GH inductor that keeps the operating point and a 1 kF capacitor that injects the test signal on the cascode's side, and the loop gain was read as the OTA output over the injected gate voltage. IIN carries 10 fF to ground as an estimate of the row's four synapse legs. The input currents are the row's weight codes 1, 8 and 15 (3.33 nA, 26.7 nA and 50 nA for a 50 nA full scale) and 10% of full scale (5 nA). The plan asks for tt, ss_cold and ff_hot; all six corners were run.

| Corner | Unity gain (kHz) | Phase margin at 3.33 nA / 5 nA / 26.7 nA / 50 nA (degrees) |
|---|---|---|
| tt | 160 to 163 | 68.4 / 70.2 / 73.3 / 73.6 |
| ss_cold | 161 to 163 | 70.2 / 71.8 / 74.3 / 74.5 |
| ff_hot | 163 to 167 | 66.0 / 68.2 / 71.8 / 72.1 |
| fs_cold | 164 to 166 | 70.3 / 71.9 / 74.4 / 74.7 |
| sf_cold | 162 to 164 | 70.4 / 71.9 / 74.4 / 74.6 |
| fs_hot | 161 to 165 | 66.0 / 68.2 / 71.8 / 72.2 |

The least phase margin is 66.0° at weight code 1 at ff_hot and fs_hot, against the 45° that the plan requires. The loop crosses unity at about 160 kHz, set by the OTA's transconductance at its 5 nA tail over the 5 µm × 5 µm MIM at CG, while the second pole at IIN rises with the input current, which is why the margin is least at the smallest code. The loop was run on the schematic only. The step of the input on the extracted neuron is not built yet and stands in signoff/pending.
