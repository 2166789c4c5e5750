* a card with a garbled swing
.model lif_neuron_tt lif_neuron c_mem=5e-14 delta_v=0.8x t_ref=1e-09 leak=5e-10 gain=0.9
