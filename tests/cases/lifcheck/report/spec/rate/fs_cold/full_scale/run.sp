lif_neuron at 6.537e-08 A for 2.423e-06 s
IIN iin 0 6.537e-08
