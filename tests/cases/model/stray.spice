* a line that is not a card of the model
.model lif_neuron_tt lif_neuron c_mem=5e-14 delta_v=0.8 t_ref=1e-09 leak=5e-10 gain=0.9
.param c_mem=5e-14
