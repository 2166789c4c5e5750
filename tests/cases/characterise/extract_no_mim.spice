* signoff extract of the integrator probe, with its MIM device taken out
* sizer_lif_integrator, extracted by Magic
.subckt sizer_lif_integrator MEM PD VSS
X0 x1_i2 x1_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X2 MEM PD x1_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X3 x1_i1 PD MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X4 x1_i1 x1_i1 x1_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 x1_i2 x1_i1 x1_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X6 x1_i1 PD MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X7 x1_i2 x1_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X8 VSS x1_i2 x1_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X9 MEM PD x1_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X10 x1_i2 x1_i1 x1_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X11 x1_i1 x1_i1 x1_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X12 VSS x1_i2 x1_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
Cw0 MEM PD 1.43749e-15
Cw1 MEM VSS 4.2171e-15
Cw2 MEM net_0_3_75_m2 1.0919e-16
Cw3 MEM x1_i1 1.33644e-15
Cw4 MEM x1_i2 6.2e-18
Cw5 PD VSS 2.21911e-15
Cw6 PD net_0_3_75_m2 1.6714e-16
Cw7 PD net_0_4_45_m2 1.36e-18
Cw8 PD x1_i1 1.22001e-15
Cw9 VSS net_0_3_75_m2 3.2404e-16
Cw10 VSS net_0_4_45_m2 3.6718e-16
Cw11 VSS net_0_8_m2 4.4427e-16
Cw12 VSS net_0_9_m2 6.4445e-16
Cw13 VSS x1_i1 2.44247e-15
Cw14 VSS x1_i2 4.72581e-15
Cw15 net_0_3_75_m2 net_0_4_45_m2 8.2714e-16
Cw16 net_0_4_45_m2 net_0_8_m2 1.631e-16
Cw17 net_0_8_m2 net_0_9_m2 8.2714e-16
Cw18 x1_i1 x1_i2 2.4193e-15
Rfloat0 net_0_3_75_m2 0 1e15
Rfloat1 net_0_4_45_m2 0 1e15
Rfloat2 net_0_8_m2 0 1e15
Rfloat3 net_0_9_m2 0 1e15
.ends sizer_lif_integrator
