lif_synapse at full weight and at weight 0 against the unit current, IIN held at VREF
@header@
.include @cells@/lif_synapse.spice
VIIN iin 0 0.3
VW w 0 @vdd@
IUNIT 0 iunit 1n
X1 iin iunit w w w w 0 lif_synapse
.control
set num_threads=1
foreach current @currents@
alter iunit dc=$current
alter vw dc=@vdd@
op
echo point current = $current
let vgs = v(iunit)
let l0 = v(x1.l0)
let l1 = v(x1.l1)
let l2 = v(x1.l2)
let l3 = v(x1.l3)
let full = -i(viin)
print vgs l0 l1 l2 l3 full
alter vw dc=0
op
let off = -i(viin)
print off
end
.endc
.end
