extracted lif_neuron with the PD stack fed @current@ A, which sets PD near @pd@ V, and TQ fed as the converter would feed it
@header@
.include @cells@/lif_integrator.spice
.include @extracted@/sizer_lif_neuron.spice
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VTH vth 0 1.2
VREF vref 0 0.3
IBIAS vdda ibias 10n
IIN iin 0 0
* PD is fed a current as the converter's copy feeds it, so that the reset's kick through the integrator's
* gate stays on PD as it does in the neuron, where a voltage source would absorb it
IPD vdda pd @current@
* a twin of the integrator with its drain held at mid-swing, whose current is copied into TQ as the
* converter's copy would carry it; sensing the integrator itself would copy its MIM current too
VMID mid 0 @mid@
XTWIN mid pd 0 lif_integrator
FTQ tq 0 VMID 1
XN vdd vdda 0 iin vref vth ibias spike pd tq mem sizer_lif_neuron
CSPIKE spike 0 100f
.ic v(mem)={vdd}
* with the default reltol of 1e-3 the periods scatter by 10% and spikes go missing
.option reltol=1e-4
.control
set num_threads=1
op
let current = -i(vmid)
print current
tran @step@ @window@
wrdata rate.txt v(mem) v(spike) v(vdd)
.endc
.end
