| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| firing rate of each neuron at full weight and full-scale unit current, complete spikes only | at least 1 | 1.106 | MHz | fs_hot | 1.106 | 1.554 | met |
| rate against weight code 1 to 15, deviation from the best-fit line in % of the full-weight rate | at most 5 | 0.9 | % | ss_cold | 0.638 | 0.9 | met |
| idle power of the four integrators, threshold chains and resets | at most 200 | 104.53 | nW | ff_hot | 13.151 | 104.53 | met |
| spikes of a neuron with weight 0 while its three neighbours fire at full scale | at most 0 | 0 |  | tt | 0 | 0 | met |
| row area | at most 2000 | 4620.5 | um2 | the bounding box of lif_row | 4620.5 | 4620.5 | missed |
| spikes of the four neurons at weight 0 with full-scale unit current, over the idle window | at most 0 | 0 |  | tt | 0 | 0 | met |
