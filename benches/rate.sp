lif_neuron rate at full-scale input
* full scale 60 nA, three periods of the slowest corner after the first spike
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 60n
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f
.ic v(xdut.mem)={vdd}
.control
set num_threads=1
tran 0.2n 4u
wrdata rate.txt v(xdut.mem) v(spike) v(vdd)
.endc
.end
