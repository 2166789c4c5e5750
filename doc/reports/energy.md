# Energy per spike

The energy row asks for at most 2 pJ per spike at the input that gives 1 MHz, summed over VDD and VDDA (the bench's IBIAS source and input sink draw through VDDA). The figures are the energy bench's on the extracted neuron, from `signoff sim` of the bench or from a whole signoff run of signoff/neuron.toml, as the table says. The hot corners at 1.98 V set the row.

| Attempt | Change | ff_hot (pJ) | fs_hot (pJ) | tt (pJ) | Run |
|---|---|---|---|---|---|
| 1 | stage 1's output C1 into a CMOS inverter (0.42/0.18 nfet, 0.84/0.18 pfet) | 4.33 | 3.39 | 2.05 | energy bench, signoff sim |
| 2 | C1 into a pfet against a sink of IBIAS and TQ, with O1 pulled down by the reset pulse | 2.28 | 2.32 | 1.80 | signoff run |
| 3 | stage-1 tail at two times the input instead of three, one-shot NAND of 4 µm | 2.25 | 2.28 | 1.76 | energy bench, signoff sim |
| 4 | release delay's first nfet of 0.42/1 instead of 0.42/8, stages 2 and 3 of 0.55/0.35 hvt pfets and 0.42/0.35 nfets | 2.14 | 2.15 | 1.64 | signoff run, main at 12ab76c |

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

The row stays open at 2.15 pJ. The levers that are left are SPIKE's bus, which runs from the threshold cell's left edge to its buffer (19 fF), RSTN's wiring across the reset units and the threshold cell (31 fF), and the pfet copy that feeds TQ, which could run at half the input current on VDDA (about 0.06 pJ).
