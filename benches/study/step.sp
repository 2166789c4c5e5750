lif_neuron input step from 10% to 100% of full scale
.include corner.spice
.include neuron.spice
VDD vdd 0 {supply}
VDDA vdda 0 {supply}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 PWL(0 @low@ 2u @low@ 2.01u @full@)
CIIN iin 0 10f
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f
.control
set num_threads=1
tran 2n 8u
meas tran before avg v(iin) from=1u to=2u
meas tran settled avg v(iin) from=7u to=8u
meas tran dip min v(iin) from=2u to=4u
* the time of the dip, just before its lowest sample, so that the crossing is always found
meas tran dip_at when v(iin)=dip+1e-4 fall=1
meas tran peak max v(iin) from=dip_at to=8u
let swing = settled - dip
let overshoot_pct = 100 * abs(peak - settled) / swing
print before
print settled
print dip
print peak
print overshoot_pct
.endc
.end
