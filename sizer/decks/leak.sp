lif_neuron leak into MEM held at 1.2 V with zero input
@header@
.include @cells@/lif_neuron.spice
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREF vref 0 0.3
* VTH lowered so that the chain rests with MEM at 1.2 V
VTH vth 0 0.6
IBIAS vdda ibias 10n
IIN iin 0 0
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f
VHOLD hold 0 1.2
RHOLD hold xdut.mem 1
.control
set num_threads=1
op
let leak = i(vhold)
print leak
.endc
.end
