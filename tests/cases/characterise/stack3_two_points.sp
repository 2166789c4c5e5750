three diode-connected stack units at two currents a decade apart
@header@
.include @cells@/lif_stack_unit.spice
ITOP 0 top 3n
X1 top top s1 0 lif_stack_unit
X2 s1 s1 s2 0 lif_stack_unit
X3 s2 s2 0 0 lif_stack_unit
.control
set num_threads=1
op
echo point current = 3e-9
print v(top)
alter itop dc=30n
op
echo point current = 3e-8
print v(top)
.endc
.end
