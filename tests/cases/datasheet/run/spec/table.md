| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate at full-scale input, complete spikes only | at least 1 | 1.1809 | MHz | fs_hot | 1.1809 | 1.7565 | met |
| rate against input current, deviation from the best-fit line over 10% to 100% of the input range, in % of the full-scale rate | at most 5 | 0.64 | % | ss_cold | 0.328 | 0.64 | met |
| energy per spike at 1 MHz, whole neuron from all supplies | at most 2 |  | pJ |  |  |  | not measured |
| idle power of integrator, threshold chain and reset | at most 50 | 26.173 | nW | ff_hot | 4.2984 | 26.173 | met |
| Monte Carlo spread of the rate at mid-scale input | at most 0.1 |  |  |  |  |  | not measured |
| neuron cell area | at most 400 | 3869.9 | um2 | the bounding box of lif_neuron | 3869.9 | 3869.9 | missed |
| converter supply current | at most 2 | 0.021722 | uA | ff_hot | 0.020229 | 0.021722 | met (stretch) |
| input dynamic range | at least 40 |  | dB |  |  |  | not measured (stretch) |
| sizing tool's predicted rate against ngspice at three input currents | at most 15 | 9.948 | % | fs_cold | 0.016 | 9.948 | met |
| Verilog-A model's rate against the transistor view at five input currents, in % of the full-scale rate | at most 5 |  | % |  |  |  | not measured |
| spikes at zero input, over the idle bench's window | at most 0 | 0 |  | tt | 0 | 0 | met |
| complete spikes after the supplies ramp from 0 V with MEM at 0 V and full-scale input | at least 2 | 16 |  | ff_hot | 16 | 28 | met |
| net current into MEM held at the nominal V_TH with zero input, positive toward VDD | at least 1 | 207.29 | pA | ff_hot | 207.29 | 706.42 | met |
