lif_neuron headroom operating points
.include corner.spice
.include neuron.spice
VDD vdd 0 {supply}
VDDA vdda 0 {supply}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 @full@
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
.control
set num_threads=1
foreach current @points@
  alter iin dc=$current
  op
  echo "point current = $current"
  let pd_margin = v(vdda) - v(xdut.pd)
  let mem_margin = v(vth) - v(xdut.xint.i1) - 0.1
  let cg_high = v(xdut.xconv.tail) - 0.1 - v(xdut.xconv.cg)
  let cg_low = v(xdut.xconv.cg) - 0.1
  let pd = v(xdut.pd)
  let cg = v(xdut.xconv.cg)
  let tail = v(xdut.xconv.tail)
  print pd
  print pd_margin
  print mem_margin
  print cg
  print tail
  print cg_high
  print cg_low
end
.endc
.end
