* lif_neuron, a small extraction for the lifcheck tests
.subckt lif_neuron VDD VDDA VSS IIN VREF VTH IBIAS SPIKE
X0 VSS mem sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 mem pd xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X2 xthr_m1 mem xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=1
X3 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6
+ w=1 l=0.25
X4 pd pd s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
Cw0 VSS mem 1.5e-14
Cw1 mem rstn 5f
Cw2 VDD VSS 1e-13
.ends lif_neuron
