# Energy per spike

The energy row asks for at most 2 pJ per spike at the input that gives 1 MHz, summed over VDD and VDDA (the bench's IBIAS source and input sink draw through VDDA). The figures are the energy bench's on the extracted neuron, from `signoff sim` of the bench or from a whole signoff run of signoff/neuron.toml, as the table says. The hot corners at 1.98 V set the row.

| Attempt | Change | ff_hot (pJ) | fs_hot (pJ) | tt (pJ) | Run |
|---|---|---|---|---|---|
| 1 | stage 1's output C1 into a CMOS inverter (0.42/0.18 nfet, 0.84/0.18 pfet) | 4.33 | 3.39 | 2.05 | energy bench, signoff sim |
| 2 | C1 into a pfet against a sink of IBIAS and TQ, with O1 pulled down by the reset pulse | 2.28 | 2.32 | 1.80 | signoff run |
| 3 | stage-1 tail at two times the input instead of three, one-shot NAND of 4 µm | 2.25 | 2.28 | 1.76 | energy bench, signoff sim |
| 4 | release delay's first nfet of 0.42/1 instead of 0.42/8, stages 2 and 3 of 0.55/0.35 hvt pfets and 0.42/0.35 nfets | 2.14 | 2.15 | 1.64 | signoff run, main at 12ab76c |
| 5 | threshold band in three rows with shared taps and no ring of a device's own, the reset switch one pfet of five fingers inside it, stage 1's idle sinks at 3/16 of IBIAS | 1.90 | 1.92 | 1.44 | signoff run, main at 9549c97 |

In attempt 1 the comparator's output C1 can fall only to about the tail node, near 1 V at ff_hot, so the inverter after it conducted up to 35 µA from VDD through the last 50 ns before each spike. The pfet-and-sink stage of attempt 2 draws only its sink current once it has switched, and removed that burst.

The split of one period below is taken from the corrected energy run at fs_hot of the signoff run of signoff/neuron.toml on main at 12ab76c (attempt 4's layout, 2.1451 pJ at 0.9978 MHz). Its supply.txt was integrated with rates::energy over the five periods of the bench's span, in the windows that the table gives.

| Part of the period at fs_hot | Energy (pJ) | Mean current |
|---|---|---|
| VDD, from 1 ns before each SPIKE rise to 3 ns after it | 1.342 | |
| VDD, the 19 ns before that window | 0.098 | |
| VDD, the 17 ns after that window | 0.038 | |
| VDD, the rest of the period (about 0.96 µs) | 0.279 | 146 nA, most of it stage 1's tail |
| VDDA, the whole period | 0.388 | 196 nA (the input itself, the two pfet copies and 20 nA of bias) |
| Sum | 2.145 | |

An earlier version of this page gave 135 nA of steady VDD current from attempt 3's run, which is not this layout. The spike's share matches the capacitance that it switches: 100 fF of SPIKE load and about 250 fF of the chain's own nodes, of which RSTN held 78 fF in attempt 3 (31 fF of wiring, and the 29 fF gate of the release delay's long nfet, which attempt 4 removed), the SPIKE buffer's inner node 24 fF and SPIKE's own wiring 28 fF, at 1.98 V squared.

A fifth try, with the stage-1 tail at one times the input, gave 2.13 pJ at ff_hot and 2.09 pJ at fs_hot (energy bench, signoff sim) and was not kept: the slower stage 1 overshoots V_TH further, so 1 MHz needs about 8% more input, whose copies on VDDA take back most of what the tail saved.

Attempt 5 meets the row at every corner: tt 1.443 pJ, ss_cold 1.162 pJ, ff_hot 1.897 pJ, fs_cold 1.131 pJ, sf_cold 1.098 pJ and fs_hot 1.921 pJ, each at a corrected run within 0.3% of 1 MHz. The compact band shortened the spike path's wiring. The table gives the sum of the parasitic capacitors that extraction attaches to each net in build/extracted/lif_neuron.spice, before in the signoff run of main at ec99d0f (the first cut's threshold cell and five reset units) and after in the run of main at 9549c97. The whole neuron's wiring fell from 375 fF to 243 fF.

| Net | Before (fF) | After (fF) | Limit (fF) |
|---|---|---|---|
| RSTN | 35.6 | 12.3 | 15 |
| SPIKE | 19.2 | 6.6 | 10 |

The band also moves MEM less past its ends. The table gives, from the full-scale rate bench at each corner, how far MEM falls under V_TH (1.2 V) before the chain fires and how far the reset lifts it over VDD, from the lowest crossing and the lowest reset level that the bench prints. Before is the run of main at ec99d0f, after the run of main at 9549c97.

| Corner | Fall under V_TH, before (V) | after (V) | Kick over VDD, before (V) | after (V) | Input for 1 MHz, before (nA) | after (nA) |
|---|---|---|---|---|---|---|
| tt | 0.220 | 0.173 | 0.146 | 0.098 | 49.5 | 44.4 |
| ss_cold | 0.198 | 0.156 | 0.117 | 0.071 | 43.0 | 39.0 |
| ff_hot | 0.204 | 0.167 | 0.175 | 0.131 | 54.1 | 47.9 |
| fs_cold | 0.167 | 0.141 | 0.127 | 0.080 | 40.1 | 35.5 |
| sf_cold | 0.240 | 0.195 | 0.124 | 0.077 | 41.4 | 36.8 |
| fs_hot | 0.182 | 0.147 | 0.166 | 0.118 | 57.9 | 52.7 |

The swing of MEM shrank by 0.07 V to 0.10 V at every corner. The runs do not separate the causes, of which the shorter RSTN and the lighter wiring of the chain's own nodes are the changes that touch both ends of the ramp. The input that 1 MHz needs fell by 9% to 11%, and with it the input's own copies on VDDA. No separate cheaper stage 1 was tried in this attempt. Stage 1's tail at rest rose from about 1.05 nA to 1.6 nA (3/16 of IBIAS), because a smaller O1 sink let O1 rest near 0.55 V at 85 °C, which idle_power read as 82.6 nW at fs_hot (doc/reports/area.md, try 1 of the sinks).
