stacks of 1 to 4 diode-connected units, top voltage against current
@header@
.include @cells@/lif_stack_unit.spice
@stacks@
.control
set num_threads=1
foreach current @currents@
@alters@
op
echo point current = $current
print @tops@
end
.endc
.end
