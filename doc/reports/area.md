# Area of the neuron

The area row asks for at most 400 µm². Every layout so far is one row of leaf cells under a shared bus band, and every one has missed the row by a factor of eight or more. The figures are signoff's lif_neuron.area_um2, each from a run that also passed drc, lvs and pex.

| Attempt | Layout | Area (µm²) |
|---|---|---|
| 1 | first cut, every bus across every cell, 9.9 µm band at 0.7 µm pitch | 3876 |
| 2 | buses only over the cells that use them, sized by the tool | 3870 |
| 3 | band at 0.44 µm pitch (the metal2 minimum spacing between buses) | 3388 |

Attempt 3 cut 12% by height alone. Later changes to the threshold chain (an O1 stage of four devices in place of an inverter, a stage-1 load of 8 µm) brought the row back to about 3600 µm², which the pending list carries with the latest run's figure.

## Why the row is out of reach

The device cells of the neuron, each with the guard ring that the kit's generator draws and the latch-up rules need, add up to 829 µm² before any wiring (a KLayout sum of the drawn device cells of attempt 2, 60 cells for 61 devices). Their gates and MIM plates alone are 232 µm² (198.8 µm² of W × L and 33.4 µm² of capm). The largest items are fixed by the mismatch and headroom budgets of the architecture:

| Devices | Gate or plate area (µm²) |
|---|---|
| six stack units, nfet_01v8_lvt 16/1 | 96.0 |
| three pfet copies on D1, 4/4 | 48.0 |
| integrator and compensation MIMs | 33.4 |
| everything else | 54.8 |

A neuron under 400 µm² would therefore need smaller stack units and copies than the 5% and 3% shares of the mismatch budget allow, or devices without their own rings packed at the diffusion rules, and in either case a layout style other than the row under a bus band. The row is kept open in signoff/pending with its best figure.
