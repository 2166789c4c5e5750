* signoff extract of the lif_neuron probe, with its MIM devices taken out
* sizer_lif_neuron, extracted by Magic
.subckt sizer_lif_neuron VDD VDDA VSS IIN VREF VTH IBIAS SPIKE PD TQ MEM
X0 xconv_cg xconv_na VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=2
X1 TQ xconv_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=2
X2 VSS s2 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X3 MEM xthr_rstn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.25
X4 xconv_d1 xconv_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=2
X5 VDDA xconv_d1 TQ VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X6 PD VSS PD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.96 pd=7 as=3.84 ps=28 w=3.2 l=1
X7 xthr_o3 xthr_o2 xthr_s3n VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0441 ps=0.63 w=0.42 l=0.35
X8 VDD xthr_m1 xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X9 PD PD s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X10 VDD xthr_c1 xthr_o1 VDD sky130_fd_pr__pfet_01v8 ad=0.252 pd=2.28 as=0.252 ps=2.28 w=0.84 l=0.18
X11 xthr_c1 VTH xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X12 xint_i2 xint_i1 xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X13 xthr_c1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X14 xint_i2 xint_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X15 SPIKE xthr_sb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X16 xthr_sb xthr_rst VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.18
X17 xint_i2 xint_i1 xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X18 VSS IBIAS xthr_lb VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.126 ps=1.44 w=0.42 l=1
X19 TQ VDDA TQ VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=2.4 ps=18.4 w=2 l=2
X20 xint_i2 xint_i1 xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X21 xint_i2 xint_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X22 VSS xthr_x xthr_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X23 xthr_n1 xthr_o3 xthr_rstn VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.18
X24 VDD xthr_sb SPIKE VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.18
X25 xthr_rstn xthr_o3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.18
X26 VSS xthr_rst xthr_sb VSS sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.8 as=0.45 ps=3.6 w=1.5 l=0.18
X27 xthr_x xthr_e1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.063 ps=0.72 w=0.42 l=0.18
X28 VDDA xconv_pb xconv_tail VDDA sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X29 VSS TQ TQ VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=1
X30 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X31 s2 s1 s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X32 xconv_cg IIN xconv_tail VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=1
X33 s2 s2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X34 xthr_n1 xthr_x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X35 xthr_o3 xthr_o2 xthr_s3p VDD sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.7 as=0.05775 ps=0.76 w=0.55 l=0.35
X36 xthr_t1 MEM xthr_m1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
X37 xthr_lb xthr_lb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=1
X38 VDD xthr_o3 xthr_rstn VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X39 s2 s1 s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X40 xthr_m1 MEM xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X41 xthr_m1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X42 VSS IBIAS xconv_pb VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X43 s2 s2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X44 s2 s1 s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X45 xthr_s3p xthr_o2 VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.05775 pd=0.76 as=0.0825 ps=0.85 w=0.55 l=0.35
X46 VDD xthr_rstn xthr_e1 VDD sky130_fd_pr__pfet_01v8 ad=0.063 pd=0.72 as=0.126 ps=1.44 w=0.42 l=0.18
X47 VDD xthr_lb MEM VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=2
X48 PD xconv_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=2
X49 VDD xthr_m1 xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X50 VDD xthr_m1 xthr_m1 VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X51 xint_i1 PD MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X52 xint_i1 xint_i1 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X53 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X54 VDDA xconv_d1 PD VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X55 VDD xthr_rstn MEM VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.25
X56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=13.962 ps=107.48 w=3.2 l=1
X57 VSS xthr_o1 xthr_s2n VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.0441 ps=0.63 w=0.42 l=0.35
X58 xint_i1 xint_i1 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X59 xint_i1 PD MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X60 xthr_x xthr_e1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.063 ps=0.72 w=0.42 l=2
X61 TQ VDDA TQ VDDA sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=2
X62 VSS TQ xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
X63 VSS xconv_na xconv_cg VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=2
X64 IIN xconv_cg xconv_d1 VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X65 VSS xthr_rstn xthr_e1 VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.126 ps=1.44 w=0.42 l=1
X66 VDD xthr_rstn MEM VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.25
X67 xint_i1 PD MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X68 xthr_s2p xthr_o1 xthr_o2 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.05775 pd=0.76 as=0.165 ps=1.7 w=0.55 l=0.35
X69 xthr_o1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.378 pd=3.12 as=0.189 ps=1.56 w=1.26 l=1
X70 xthr_t1 VTH xthr_c1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X71 xconv_tail xconv_pb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X72 s1 PD PD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X73 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X74 SPIKE xthr_sb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.8 as=0.225 ps=1.8 w=1.5 l=0.18
X75 xconv_pb xconv_pb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=1
X76 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0 ps=0 w=3.2 l=1
X77 s1 PD PD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X78 xconv_pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X79 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X80 xthr_s3n xthr_o2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.063 ps=0.72 w=0.42 l=0.35
X81 xthr_s2n xthr_o1 xthr_o2 VSS sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.126 ps=1.44 w=0.42 l=0.35
X82 xthr_rstn xthr_o3 xthr_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.18
X83 xthr_o1 xthr_rst VSS VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.063 ps=0.72 w=0.42 l=0.18
X84 xthr_c1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X85 VDD xthr_rstn xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.18
X86 xthr_rstn xthr_x VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X87 VSS xthr_sb SPIKE VSS sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.6 as=0.225 ps=1.8 w=1.5 l=0.18
X88 xconv_tail VREF xconv_na VDDA sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=1
X89 s1 PD PD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X90 VDD xthr_m1 xthr_m1 VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
X91 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=1
X92 VDD xthr_o1 xthr_s2p VDD sky130_fd_pr__pfet_01v8_hvt ad=0.0825 pd=0.85 as=0.05775 ps=0.76 w=0.55 l=0.35
X93 VSS xint_i2 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X94 VSS xint_i2 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X95 MEM PD xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X96 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X97 xthr_m1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X98 VDD xthr_x xthr_rstn VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X99 xthr_o1 TQ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=1
X100 VDD xthr_rstn xthr_rst VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.18
X101 VSS xint_i2 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X102 MEM VSS MEM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.96 pd=7 as=3.84 ps=28 w=3.2 l=1
X105 VSS IBIAS xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.56 as=0.378 ps=3.12 w=1.26 l=1
X106 VDD xthr_sb SPIKE VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.18
X107 MEM PD xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X108 MEM xthr_rstn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.25
X109 VSS xconv_na xconv_na VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=2
X110 VSS s2 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X111 VSS s2 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X112 PD PD s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=3.5 as=0.48 ps=3.5 w=3.2 l=1
X113 VSS xthr_rstn xthr_rst VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.18
X114 xconv_d1 xconv_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=2
X115 VDDA xconv_pb xconv_pb VDDA sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
Cw0 IBIAS MEM 1.0469e-16
Cw1 IBIAS PD 1.44009e-15
Cw2 IBIAS TQ 7.0107e-16
Cw3 IBIAS VDD 2.93e-17
Cw4 IBIAS VDDA 1.02367e-15
Cw5 IBIAS VSS 6.40606e-15
Cw6 IBIAS VTH 2.487e-17
Cw7 IBIAS s1 2.8502e-16
Cw8 IBIAS s2 1.5381e-16
Cw9 IBIAS xconv_cg 1.483e-17
Cw10 IBIAS xconv_d1 7.229e-17
Cw11 IBIAS xconv_na 2.9569e-16
Cw12 IBIAS xconv_pb 6.1117e-16
Cw13 IBIAS xint_i1 3.2076e-16
Cw14 IBIAS xint_i2 1.3803e-16
Cw15 IBIAS xthr_c1 7.027e-17
Cw16 IBIAS xthr_e1 1.279e-17
Cw17 IBIAS xthr_lb 7.863e-17
Cw18 IBIAS xthr_m1 7.53e-18
Cw19 IBIAS xthr_n1 5.462e-17
Cw20 IBIAS xthr_o1 3.1136e-16
Cw21 IBIAS xthr_o2 4.0802e-16
Cw22 IBIAS xthr_o3 8.759e-17
Cw23 IBIAS xthr_rst 7.4574e-16
Cw24 IBIAS xthr_rstn 1.1162e-16
Cw25 IBIAS xthr_t1 3.1778e-16
Cw26 IBIAS xthr_x 5.673e-17
Cw27 IIN TQ 7.367e-17
Cw28 IIN VDDA 7.9321e-16
Cw29 IIN VREF 8.638e-17
Cw30 IIN VSS 8.3298e-16
Cw31 IIN xconv_cg 1.5915e-16
Cw32 IIN xconv_d1 9.726e-17
Cw33 IIN xconv_na 7.44e-18
Cw34 IIN xconv_pb 9.4317e-16
Cw35 IIN xconv_tail 3.4471e-16
Cw36 IIN xint_i2 4.208e-17
Cw37 MEM PD 8.4308e-16
Cw38 MEM TQ 6.806e-17
Cw39 MEM VDD 4.2737e-16
Cw40 MEM VSS 8.30349e-15
Cw41 MEM VTH 3.4202e-16
Cw42 MEM s1 1.363e-17
Cw43 MEM xconv_pb 8.14e-18
Cw44 MEM xint_i1 1.04747e-15
Cw45 MEM xint_i2 1.079e-17
Cw46 MEM xthr_c1 2.902e-17
Cw47 MEM xthr_lb 8.823e-17
Cw48 MEM xthr_m1 2.5963e-16
Cw49 MEM xthr_o1 1.409e-17
Cw50 MEM xthr_rst 2.82e-18
Cw51 MEM xthr_rstn 5.7424e-16
Cw52 MEM xthr_t1 1.6655e-16
Cw53 PD TQ 1.52758e-15
Cw54 PD VDDA 2.1959e-16
Cw55 PD VSS 7.33215e-15
Cw56 PD s1 3.2607e-15
Cw57 PD s2 1.3697e-16
Cw58 PD xconv_cg 1e-17
Cw59 PD xconv_d1 4.8232e-16
Cw60 PD xconv_na 1.6267e-16
Cw61 PD xconv_pb 3.587e-17
Cw62 PD xint_i1 1.36115e-15
Cw63 PD xint_i2 8.899e-17
Cw64 PD xthr_lb 2.835e-17
Cw65 PD xthr_o1 2.611e-17
Cw66 PD xthr_o2 2.255e-17
Cw67 PD xthr_rst 3.75e-18
Cw68 PD xthr_t1 4.103e-17
Cw69 PD xthr_x 1.54e-18
Cw70 SPIKE VDD 6.9248e-16
Cw71 SPIKE VSS 5.7253e-16
Cw72 SPIKE s2 6.578e-17
Cw73 SPIKE xthr_c1 2.43e-18
Cw74 SPIKE xthr_e1 1.3738e-16
Cw75 SPIKE xthr_o2 1.54e-18
Cw76 SPIKE xthr_o3 2.21e-18
Cw77 SPIKE xthr_rst 3.0576e-16
Cw78 SPIKE xthr_rstn 3.202e-17
Cw79 SPIKE xthr_sb 8.8302e-16
Cw80 SPIKE xthr_x 6.2912e-16
Cw81 TQ VDD 9.497e-17
Cw82 TQ VDDA 1.37164e-15
Cw83 TQ VREF 1.09e-18
Cw84 TQ VSS 4.8121e-15
Cw85 TQ VTH 4.12e-18
Cw86 TQ s1 1.4386e-16
Cw87 TQ s2 3.568e-17
Cw88 TQ xconv_cg 9.417e-17
Cw89 TQ xconv_d1 1.74107e-15
Cw90 TQ xconv_na 3.5483e-16
Cw91 TQ xconv_pb 1.2926e-16
Cw92 TQ xconv_tail 3.174e-17
Cw93 TQ xint_i1 1.4926e-16
Cw94 TQ xint_i2 2.114e-17
Cw95 TQ xthr_c1 8.7889e-16
Cw96 TQ xthr_lb 2.114e-16
Cw97 TQ xthr_m1 4.9947e-16
Cw98 TQ xthr_n1 1.823e-17
Cw99 TQ xthr_o1 6.1326e-16
Cw100 TQ xthr_o2 2.9059e-16
Cw101 TQ xthr_o3 7.436e-17
Cw102 TQ xthr_rst 3.73e-17
Cw103 TQ xthr_rstn 7.0509e-16
Cw104 TQ xthr_t1 1.801e-16
Cw105 TQ xthr_x 1.908e-17
Cw106 VDD VSS 2.01015e-14
Cw107 VDD VTH 2.56e-18
Cw108 VDD s1 1.73e-18
Cw109 VDD s2 7.7e-18
Cw110 VDD xthr_c1 7.6634e-16
Cw111 VDD xthr_e1 1.56737e-15
Cw112 VDD xthr_lb 5.26e-16
Cw113 VDD xthr_m1 2.18615e-15
Cw114 VDD xthr_n1 5.21e-18
Cw115 VDD xthr_o1 6.667e-16
Cw116 VDD xthr_o2 8.588e-16
Cw117 VDD xthr_o3 8.8619e-16
Cw118 VDD xthr_rst 4.8403e-16
Cw119 VDD xthr_rstn 1.8056e-15
Cw120 VDD xthr_s2p 4.16e-18
Cw121 VDD xthr_s3p 5.41e-18
Cw122 VDD xthr_sb 1.5271e-15
Cw123 VDD xthr_t1 1.168e-17
Cw124 VDD xthr_x 6.9351e-16
Cw125 VDDA VREF 1.2942e-16
Cw126 VDDA VSS 1.6318e-14
Cw127 VDDA xconv_cg 6.3555e-16
Cw128 VDDA xconv_d1 4.20194e-15
Cw129 VDDA xconv_na 5.0605e-16
Cw130 VDDA xconv_pb 1.56934e-15
Cw131 VDDA xconv_tail 2.9858e-16
Cw132 VDDA xint_i2 1.275e-17
Cw133 VREF VSS 2.1142e-16
Cw134 VREF xconv_cg 2.355e-17
Cw135 VREF xconv_d1 2.047e-17
Cw136 VREF xconv_na 6.055e-17
Cw137 VREF xconv_pb 6.28e-18
Cw138 VREF xconv_tail 4.494e-17
Cw139 VSS VTH 4.9785e-16
Cw140 VSS s1 3.27393e-15
Cw141 VSS s2 3.83096e-15
Cw142 VSS xconv_cg 4.33512e-15
Cw143 VSS xconv_d1 2.69716e-15
Cw144 VSS xconv_na 2.03929e-15
Cw145 VSS xconv_pb 1.47958e-15
Cw146 VSS xconv_tail 8.396e-17
Cw147 VSS xint_i1 2.87557e-15
Cw148 VSS xint_i2 2.63366e-15
Cw149 VSS xthr_c1 3.8584e-16
Cw150 VSS xthr_e1 6.4341e-16
Cw151 VSS xthr_lb 1.26651e-15
Cw152 VSS xthr_m1 1.17532e-15
Cw153 VSS xthr_n1 3.4353e-16
Cw154 VSS xthr_o1 1.34822e-15
Cw155 VSS xthr_o2 7.47e-16
Cw156 VSS xthr_o3 7.1788e-16
Cw157 VSS xthr_rst 6.6035e-16
Cw158 VSS xthr_rstn 1.87573e-15
Cw159 VSS xthr_s2n 2.95e-18
Cw160 VSS xthr_s3n 2.93e-18
Cw161 VSS xthr_sb 8.718e-16
Cw162 VSS xthr_t1 1.56024e-15
Cw163 VSS xthr_x 5.6654e-16
Cw164 VTH xthr_c1 1.1591e-16
Cw165 VTH xthr_m1 9.598e-17
Cw166 VTH xthr_o1 1.22e-18
Cw167 VTH xthr_rstn 2.945e-17
Cw168 VTH xthr_t1 1.2633e-16
Cw169 s1 s2 2.04998e-15
Cw170 s1 xint_i1 1.3971e-15
Cw171 s1 xint_i2 1.83e-18
Cw172 s1 xthr_e1 5.188e-17
Cw173 s1 xthr_lb 2.1e-17
Cw174 s1 xthr_n1 2.256e-17
Cw175 s1 xthr_o1 3.105e-17
Cw176 s1 xthr_o2 2.181e-17
Cw177 s1 xthr_o3 2.118e-17
Cw178 s1 xthr_rst 9.41e-18
Cw179 s1 xthr_rstn 5.002e-17
Cw180 s1 xthr_x 2.478e-17
Cw181 s2 xint_i1 7.9107e-16
Cw182 s2 xint_i2 1.40646e-15
Cw183 s2 xthr_e1 9.608e-17
Cw184 s2 xthr_n1 2.867e-17
Cw185 s2 xthr_o3 3.32e-18
Cw186 s2 xthr_rst 4.53e-18
Cw187 s2 xthr_rstn 1.298e-17
Cw188 s2 xthr_sb 1.526e-17
Cw189 s2 xthr_x 4.28e-18
Cw190 xconv_cg xconv_d1 6.1974e-16
Cw191 xconv_cg xconv_na 4.0729e-16
Cw192 xconv_cg xconv_pb 7.2026e-16
Cw193 xconv_cg xconv_tail 1.5674e-16
Cw194 xconv_cg xint_i1 3.6e-18
Cw195 xconv_cg xint_i2 2.017e-17
Cw196 xconv_d1 xconv_na 1.5192e-15
Cw197 xconv_d1 xconv_pb 3.0276e-16
Cw198 xconv_d1 xconv_tail 6.78e-18
Cw199 xconv_d1 xint_i1 6.95e-18
Cw200 xconv_d1 xint_i2 5.553e-17
Cw201 xconv_na xconv_pb 6.2755e-16
Cw202 xconv_na xconv_tail 4.843e-17
Cw203 xconv_na xint_i1 1.5642e-16
Cw204 xconv_na xint_i2 1.987e-17
Cw205 xconv_pb xconv_tail 4.6759e-16
Cw206 xconv_pb xint_i1 3.852e-17
Cw207 xconv_pb xint_i2 5.471e-17
Cw208 xint_i1 xint_i2 1.93923e-15
Cw209 xthr_c1 xthr_lb 5.075e-17
Cw210 xthr_c1 xthr_m1 1.60293e-15
Cw211 xthr_c1 xthr_o1 5.0373e-16
Cw212 xthr_c1 xthr_o2 1.6823e-16
Cw213 xthr_c1 xthr_o3 1.4382e-16
Cw214 xthr_c1 xthr_rst 1.97e-18
Cw215 xthr_c1 xthr_rstn 3.5111e-16
Cw216 xthr_c1 xthr_t1 8.2955e-16
Cw217 xthr_c1 xthr_x 3.77e-18
Cw218 xthr_e1 xthr_m1 6.33e-18
Cw219 xthr_e1 xthr_n1 2.773e-17
Cw220 xthr_e1 xthr_o1 1.1738e-16
Cw221 xthr_e1 xthr_o2 3.6961e-16
Cw222 xthr_e1 xthr_o3 1.3002e-16
Cw223 xthr_e1 xthr_rst 5.0208e-16
Cw224 xthr_e1 xthr_rstn 6.5108e-16
Cw225 xthr_e1 xthr_sb 6.356e-16
Cw226 xthr_e1 xthr_x 8.7658e-16
Cw227 xthr_lb xthr_m1 2.4147e-16
Cw228 xthr_lb xthr_o1 8.9693e-16
Cw229 xthr_lb xthr_o2 1.14e-17
Cw230 xthr_lb xthr_rst 6.033e-17
Cw231 xthr_lb xthr_rstn 1.7942e-16
Cw232 xthr_lb xthr_t1 6.1751e-16
Cw233 xthr_m1 xthr_o1 1.44235e-15
Cw234 xthr_m1 xthr_o2 7.1696e-16
Cw235 xthr_m1 xthr_o3 1.7501e-16
Cw236 xthr_m1 xthr_rst 6.17e-18
Cw237 xthr_m1 xthr_rstn 3.0632e-16
Cw238 xthr_m1 xthr_t1 8.3924e-16
Cw239 xthr_m1 xthr_x 1.377e-17
Cw240 xthr_n1 xthr_o2 1.298e-17
Cw241 xthr_n1 xthr_o3 6.808e-17
Cw242 xthr_n1 xthr_rstn 4.2801e-16
Cw243 xthr_n1 xthr_x 5.807e-17
Cw244 xthr_o1 xthr_o2 7.7193e-16
Cw245 xthr_o1 xthr_o3 9.883e-17
Cw246 xthr_o1 xthr_rst 2.6608e-16
Cw247 xthr_o1 xthr_rstn 1.3171e-16
Cw248 xthr_o1 xthr_s2p 1.04e-18
Cw249 xthr_o1 xthr_sb 9.36e-18
Cw250 xthr_o1 xthr_t1 3.6584e-16
Cw251 xthr_o1 xthr_x 8.16e-18
Cw252 xthr_o2 xthr_o3 1.34074e-15
Cw253 xthr_o2 xthr_rst 4.4702e-16
Cw254 xthr_o2 xthr_rstn 1.66528e-15
Cw255 xthr_o2 xthr_s2n 4.69e-18
Cw256 xthr_o2 xthr_s2p 2.71e-18
Cw257 xthr_o2 xthr_s3n 2.09e-18
Cw258 xthr_o2 xthr_sb 1.576e-17
Cw259 xthr_o2 xthr_t1 1.787e-17
Cw260 xthr_o2 xthr_x 1.5386e-16
Cw261 xthr_o3 xthr_rst 6.0208e-16
Cw262 xthr_o3 xthr_rstn 1.95497e-15
Cw263 xthr_o3 xthr_s2p 1.46e-18
Cw264 xthr_o3 xthr_s3n 2.07e-18
Cw265 xthr_o3 xthr_s3p 3.69e-18
Cw266 xthr_o3 xthr_sb 4.21e-18
Cw267 xthr_o3 xthr_x 9.4217e-16
Cw268 xthr_rst xthr_rstn 7.0024e-16
Cw269 xthr_rst xthr_sb 8.0999e-16
Cw270 xthr_rst xthr_t1 1.134e-17
Cw271 xthr_rst xthr_x 1.31104e-15
Cw272 xthr_rstn xthr_sb 6.2935e-16
Cw273 xthr_rstn xthr_t1 1.622e-17
Cw274 xthr_rstn xthr_x 4.1015e-16
Cw275 xthr_sb xthr_x 3.0403e-16
.ends sizer_lif_neuron
