lif_neuron idle at zero input
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 0
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f
* holds MEM at the nominal threshold for the leak point, opened for the transient
VHOLD hold 0 1.2
RHOLD hold xdut.mem 1
.control
set num_threads=1

* net current into MEM at V_TH with the chain at rest
alter vth dc=0.6
op
let leak_pa = i(vhold) * 1e12
print leak_pa
wrdata leak.txt leak_pa

* window from MEM at VDD
alter vth dc=1.2
alter rhold 1e15
tran 1n 4u
meas tran ivdd avg i(vdd) from=2u to=4u
meas tran ivdda avg i(vdda) from=2u to=4u
meas tran supply avg v(vdd) from=2u to=4u
let idle_nw = -ivdd * supply * 1e9
let converter_ua = -ivdda * 1e6
print idle_nw
print converter_ua
wrdata idle.txt v(xdut.mem) v(spike) v(vdd)
.endc
.end
