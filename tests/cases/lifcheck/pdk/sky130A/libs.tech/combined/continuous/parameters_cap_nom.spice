.param sw_cap_mim_ca = {1e-15+corner_factor*0.0}
.param sw_cap_mim_dw = {0.0+corner_factor*0.0}
