v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lif_neuron"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
L 4 -20 -40 -20 -20 {}
T {VDD} -20 -16 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=in}
L 4 20 -40 20 -20 {}
T {VDDA} 20 -16 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -42.5 22.5 -37.5 {name=VDDA dir=in}
L 4 0 80 0 100 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=in}
L 4 -100 0 -80 0 {}
T {IIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IIN dir=in}
L 4 -100 20 -80 20 {}
T {VREF} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
L 4 -100 40 -80 40 {}
T {VTH} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VTH dir=in}
L 4 -100 60 -80 60 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=out}
L 4 80 0 100 0 {}
T {SPIKE} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SPIKE dir=out}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 120 0 0 0.3 0.3 {}
