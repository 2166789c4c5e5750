lif_neuron input loop gain fed by its synapse at weight codes, broken at the cascode gate
.include corner.spice
.include neuron.spice
VDD vdd 0 {supply}
VDDA vdda 0 {supply}
VREF vref 0 0.3
VTH vth 0 1.2
IBIAS vdda ibias 10n
IUNIT 0 iunit @unit@
* each weight bit at VDD where its control source stands at 1, at 0 V where it stands at 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
BW0 w0 0 V = v(vdd) * v(b0)
BW1 w1 0 V = v(vdd) * v(b1)
BW2 w2 0 V = v(vdd) * v(b2)
BW3 w3 0 V = v(vdd) * v(b3)
XSYN iin iunit w0 w1 w2 w3 0 lif_synapse
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
* dc path closed, ac path broken
LBREAK xdut.xconv.cg xdut.xconv.cgx 1e9
CINJECT inject xdut.xconv.cgx 1e3
VINJECT inject 0 dc 0 ac 1
.control
set num_threads=1
@codes@
.endc
.end
