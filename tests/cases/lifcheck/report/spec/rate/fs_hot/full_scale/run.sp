lif_neuron at 1e-07 A
IIN iin 0 1e-07
