lif_neuron start from 0 V with full-scale input
* supplies ramp from 0 V in 1 us with every node at 0 V, MEM included
* full_scale comes from the prediction, set by benches/rates.tcl powerup
VDD vdd 0 PWL(0 0 1u {vdd})
VDDA vdda 0 PWL(0 0 1u {vdd})
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 {full_scale}
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f
.control
set num_threads=1
tran 1n 20u uic
wrdata powerup.txt v(xdut.mem) v(spike) v(vdd)
.endc
.end
