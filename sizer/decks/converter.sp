lif_converter against input current, PD loaded by the predistortion stack
@header@
.include @cells@/lif_stack_unit.spice
.include @cells@/lif_converter.spice
VDDA vdda 0 {vdd}
VREF vref 0 0.3
IBIAS vdda ibias 10n
IIN iin 0 1n
X1 vdda 0 iin vref ibias pd tq lif_converter
@stack@
XTQ tq tq 0 0 sky130_fd_pr__nfet_01v8 w=@track_w@ l=@track_l@
.control
set num_threads=1
foreach current @currents@
alter iin dc=$current
op
let cg = v(x1.cg)
let tail = v(x1.tail)
echo point current = $current
print cg tail
end
.endc
.end
