v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lif_row"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 400 -80 400 -80 -20 {}
L 4 -20 -40 -20 -20 {}
T {VDD} -20 -16 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=in}
L 4 20 -40 20 -20 {}
T {VDDA} 20 -16 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -42.5 22.5 -37.5 {name=VDDA dir=in}
L 4 0 400 0 420 {}
T {VSS} 0 384 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 417.5 2.5 422.5 {name=VSS dir=in}
L 4 -100 0 -80 0 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
L 4 -100 20 -80 20 {}
T {VTH} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VTH dir=in}
L 4 -100 40 -80 40 {}
T {IBIAS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
L 4 -100 60 -80 60 {}
T {IUNIT} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IUNIT dir=in}
L 4 -100 80 -80 80 {}
T {S0W0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=S0W0 dir=in}
L 4 -100 100 -80 100 {}
T {S0W1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=S0W1 dir=in}
L 4 -100 120 -80 120 {}
T {S0W2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=S0W2 dir=in}
L 4 -100 140 -80 140 {}
T {S0W3} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=S0W3 dir=in}
L 4 -100 160 -80 160 {}
T {S1W0} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=S1W0 dir=in}
L 4 -100 180 -80 180 {}
T {S1W1} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=S1W1 dir=in}
L 4 -100 200 -80 200 {}
T {S1W2} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=S1W2 dir=in}
L 4 -100 220 -80 220 {}
T {S1W3} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=S1W3 dir=in}
L 4 -100 240 -80 240 {}
T {S2W0} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=S2W0 dir=in}
L 4 -100 260 -80 260 {}
T {S2W1} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=S2W1 dir=in}
L 4 -100 280 -80 280 {}
T {S2W2} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=S2W2 dir=in}
L 4 -100 300 -80 300 {}
T {S2W3} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=S2W3 dir=in}
L 4 -100 320 -80 320 {}
T {S3W0} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=S3W0 dir=in}
L 4 -100 340 -80 340 {}
T {S3W1} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=S3W1 dir=in}
L 4 -100 360 -80 360 {}
T {S3W2} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=S3W2 dir=in}
L 4 -100 380 -80 380 {}
T {S3W3} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=S3W3 dir=in}
L 4 80 0 100 0 {}
T {SPIKE0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SPIKE1 dir=out}
L 4 80 20 100 20 {}
T {SPIKE1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SPIKE0 dir=out}
L 4 80 40 100 40 {}
T {SPIKE2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=SPIKE2 dir=out}
L 4 80 60 100 60 {}
T {SPIKE3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=SPIKE3 dir=out}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 440 0 0 0.3 0.3 {}
