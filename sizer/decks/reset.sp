one reset finger of 1 um restoring 50 fF from 1.2 V
@header@
VDD vdd 0 {vdd}
VGATE gate 0 pulse({vdd} 0 1n 10p 10p 1 2)
XM1 mem gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=@length@
CLOAD mem 0 50f
.ic v(mem)=1.2
.control
set num_threads=1
tran 1p 20n
meas tran restore trig v(gate) val=@half@ fall=1 targ v(mem) val=@restored@ rise=1
.endc
.end
