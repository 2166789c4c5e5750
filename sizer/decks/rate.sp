extracted integrator and threshold band with its reset switch, PD driven at @pd@ V
@header@
.include @cells@/lif_integrator.spice
.include @extracted@/sizer_lif_integrator.spice
.include @extracted@/sizer_lif_threshold.spice
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VTH vth 0 1.2
IBIAS vdda ibias 10n
@bias@
VPD pd 0 @pd@
XINT mem pd 0 sizer_lif_integrator
* a twin of the integrator with its drain held at mid-swing, whose current is copied into TQ as the
* converter's copy would carry it; sensing the integrator itself would copy its MIM current too
VMID mid 0 @mid@
XTWIN mid pd 0 lif_integrator
FTQ tq 0 VMID 1
XTHR vdd 0 mem vth ibias tq spike sizer_lif_threshold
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
