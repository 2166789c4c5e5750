lif_neuron input loop gain, broken at the cascode gate
.include corner.spice
.include neuron.spice
VDD vdd 0 {supply}
VDDA vdda 0 {supply}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IIN iin 0 @full@
CIIN iin 0 10f
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
* dc path closed, ac path broken
LBREAK xdut.xconv.cg xdut.xconv.cgx 1e9
CINJECT inject xdut.xconv.cgx 1e3
VINJECT inject 0 dc 0 ac 1
.control
set num_threads=1
foreach current @points@
  alter iin dc=$current
  ac dec 20 1 1e9
  let loop = -v(xdut.xconv.cg) / v(xdut.xconv.cgx)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  let margin = 180 + phase
  echo "point current = $current"
  print unity
  print margin
end
.endc
.end
