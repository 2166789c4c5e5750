v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lif_neuron.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -20 -40 1 0 {name=p1 lab=VDD}
C {ipin.sym} 20 -40 1 0 {name=p2 lab=VDDA}
C {ipin.sym} 0 100 3 0 {name=p3 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p4 lab=IIN}
C {ipin.sym} -100 20 0 0 {name=p5 lab=VREF}
C {ipin.sym} -100 40 0 0 {name=p6 lab=VTH}
C {ipin.sym} -100 60 0 0 {name=p7 lab=IBIAS}
C {opin.sym} 100 0 0 0 {name=p8 lab=SPIKE}
