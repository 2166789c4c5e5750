extracted lif_neuron fed @current@ A at IIN through its own converter
@header@
.include @extracted@/sizer_lif_neuron.spice
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VTH vth 0 1.2
VREF vref 0 0.3
IBIAS vdda ibias 10n
IIN iin 0 @current@
XN vdd vdda 0 iin vref vth ibias spike pd tq mem sizer_lif_neuron
CSPIKE spike 0 100f
.ic v(mem)={vdd}
.option reltol=1e-4
.control
set num_threads=1
tran @step@ @window@
wrdata rate.txt v(mem) v(spike) v(vdd)
.endc
.end
