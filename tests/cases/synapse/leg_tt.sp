weight-2 leg of lif_synapse at tt against a unit current, IIN held at VREF
.lib @kit@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include @synapse@
VIIN iin 0 0.3
VW1 w1 0 1.8
IUNIT 0 iunit @unit@
X1 iin iunit 0 w1 0 0 0 lif_synapse
.control
set num_threads=1
op
let leg = -i(viin)
print leg
.endc
.end
