* lif_neuron, extracted by Magic
.subckt lif_neuron VDD VDDA VSS IIN VREF VTH IBIAS SPIKE
X0 xthr_s2p xthr_o1 xthr_o2 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.35
X1 xthr_m1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 VSS IBIAS xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X3 pd pd s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X4 VDD xthr_rst xthr_sb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X5 xthr_n1 xthr_o3 rstn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X6 s2 s2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X7 VDD xthr_sb SPIKE VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X8 VSS tq xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X9 s1 pd pd VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X10 VDD xthr_m1 xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X11 VSS s2 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X12 VSS xint_i2 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X13 mem pd xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X14 VSS IBIAS xthr_o1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X15 VSS rstn xthr_rst VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X16 xthr_t1 mem xthr_m1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X17 mem xthr_lb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X18 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X19 xthr_t1 VTH xthr_c1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X20 xint_i1 pd mem VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X21 s2 s1 s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X22 VSS tq xthr_o1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X23 VDD xthr_o2 xthr_s3p VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.35
X24 xthr_s3n xthr_o2 xthr_o3 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X25 VSS xthr_o2 xthr_s3n VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X26 xint_i1 xint_i1 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X27 VDDA xconv_d1 xconv_d1 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X28 VDD xthr_sb SPIKE VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X29 s2 s2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X30 VDD xthr_x rstn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X31 VSS s2 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X32 xconv_cg xconv_na VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X33 VSS xconv_na xconv_na VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=2
X34 VSS mem sky130_fd_pr__cap_mim_m3_1 l=2.65 w=2.65
X35 VDD rstn xthr_rst VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X36 xint_i2 xint_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X37 xint_i2 xint_i1 xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X38 VDD xthr_o1 xthr_s2p VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.35
X39 VSS IBIAS xconv_pb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X40 VSS xthr_sb SPIKE VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.18
X41 xthr_m1 mem xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X42 xthr_c1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X43 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=2
X44 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X45 VSS xconv_na xconv_cg VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X46 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X47 VSS xint_i2 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X48 VSS xthr_x xthr_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X49 VDD xthr_m1 xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X50 VDD rstn xthr_c1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X51 xthr_s2n xthr_o1 xthr_o2 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X52 VSS xthr_x xthr_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X53 VDD xthr_x rstn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X54 VSS xthr_o1 xthr_s2n VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X55 xthr_c1 VTH xthr_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X56 mem pd xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X57 VSS xthr_e1 xthr_x VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X58 VDDA xconv_pb xconv_tail VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X59 VDD xthr_o3 rstn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X60 VDD xthr_m1 xthr_m1 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X61 VDD xthr_lb xthr_lb VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X62 VDD xthr_sb SPIKE VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X63 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X64 xconv_tail VREF xconv_na VDDA sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X65 xthr_m1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X66 VDDA xconv_d1 tq VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X67 VDDA xconv_pb xconv_pb VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X68 VSS rstn xthr_e1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X69 VDD rstn xthr_e1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X70 xint_i1 xint_i1 xint_i2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X71 pd pd s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X72 VSS IBIAS xthr_lb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X73 VSS tq tq VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X74 xint_i1 pd mem VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X75 s1 pd pd VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X76 VSS xthr_sb SPIKE VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.18
X77 VDDA xconv_d1 pd VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X78 xint_i2 xint_i2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X79 xthr_s3p xthr_o2 xthr_o3 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.35
X80 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X81 xthr_c1 xthr_m1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X82 VDD xthr_c1 xthr_o1 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
X83 VSS xthr_rst xthr_sb VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.18
X84 VDD xthr_o3 rstn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X85 VSS xthr_rst xthr_o1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X86 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X87 IIN xconv_cg xconv_d1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X88 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X89 VDD xthr_e1 xthr_x VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X90 VDD xthr_m1 xthr_m1 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X91 VSS xconv_cg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X92 VDD rstn mem VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X93 s2 s1 s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X94 xint_i2 xint_i1 xint_i1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X95 xthr_n1 xthr_o3 rstn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X96 xconv_cg IIN xconv_tail VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
Cw0 IBIAS IIN 9.807e-17
Cw1 IBIAS SPIKE 5.505e-17
Cw2 IBIAS VDD 5.4232e-16
Cw3 IBIAS VDDA 5.1932e-16
Cw4 IBIAS VREF 4.776e-17
Cw5 IBIAS VSS 1.60044e-14
Cw6 IBIAS VTH 4.705e-17
Cw7 IBIAS mem 2.0339e-16
Cw8 IBIAS pd 3.01048e-15
Cw9 IBIAS rstn 8.21217e-15
Cw10 IBIAS tq 1.95377e-14
Cw11 IBIAS xconv_d1 3.07e-18
Cw12 IBIAS xconv_na 2.813e-17
Cw13 IBIAS xconv_pb 4.2714e-16
Cw14 IBIAS xconv_tail 1.043e-17
Cw15 IBIAS xthr_c1 1.0252e-16
Cw16 IBIAS xthr_lb 1.96781e-15
Cw17 IBIAS xthr_m1 1.33e-16
Cw18 IBIAS xthr_o1 1.2199e-16
Cw19 IBIAS xthr_o2 3.83e-18
Cw20 IBIAS xthr_rst 7.2355e-16
Cw21 IBIAS xthr_t1 9.4661e-16
Cw22 IIN VDD 1.63e-18
Cw23 IIN VDDA 3.72313e-15
Cw24 IIN VREF 4.59529e-15
Cw25 IIN VSS 1.78472e-15
Cw26 IIN pd 1.1633e-16
Cw27 IIN tq 9.83e-17
Cw28 IIN xconv_cg 7.4913e-16
Cw29 IIN xconv_d1 6.6366e-16
Cw30 IIN xconv_na 9.01e-18
Cw31 IIN xconv_pb 1.17e-18
Cw32 IIN xconv_tail 5.935e-17
Cw33 SPIKE VDD 3.08681e-15
Cw34 SPIKE VDDA 8.0188e-15
Cw35 SPIKE VSS 4.73623e-15
Cw36 SPIKE VTH 8.475e-16
Cw37 SPIKE tq 1.42251e-15
Cw38 SPIKE xthr_sb 1.10708e-15
Cw39 VDD VDDA 1.80696e-14
Cw40 VDD VSS 5.71059e-14
Cw41 VDD VTH 1.2889e-16
Cw42 VDD mem 3.13445e-15
Cw43 VDD pd 3.26e-18
Cw44 VDD rstn 8.39513e-15
Cw45 VDD tq 6.8382e-16
Cw46 VDD xconv_d1 1.86e-18
Cw47 VDD xconv_pb 1.45e-18
Cw48 VDD xthr_c1 3.07853e-15
Cw49 VDD xthr_e1 1.79615e-15
Cw50 VDD xthr_lb 3.49344e-15
Cw51 VDD xthr_m1 5.64718e-15
Cw52 VDD xthr_n1 3.18e-18
Cw53 VDD xthr_o1 1.72786e-15
Cw54 VDD xthr_o2 1.03353e-15
Cw55 VDD xthr_o3 1.04564e-15
Cw56 VDD xthr_rst 1.23581e-15
Cw57 VDD xthr_s2p 6.6252e-16
Cw58 VDD xthr_s3p 6.6718e-16
Cw59 VDD xthr_sb 2.13773e-15
Cw60 VDD xthr_t1 6.7735e-16
Cw61 VDD xthr_x 1.40529e-15
Cw62 VDDA VREF 1.1137e-15
Cw63 VDDA VSS 3.2084e-14
Cw64 VDDA mem 1.88e-18
Cw65 VDDA pd 1.22275e-15
Cw66 VDDA rstn 1.87e-18
Cw67 VDDA s1 6.41e-18
Cw68 VDDA tq 2.09518e-15
Cw69 VDDA xconv_cg 4.275e-16
Cw70 VDDA xconv_d1 5.56138e-15
Cw71 VDDA xconv_na 4.3178e-16
Cw72 VDDA xconv_pb 2.17556e-15
Cw73 VDDA xconv_tail 8.0738e-16
Cw74 VREF VSS 8.1004e-16
Cw75 VREF pd 5.667e-17
Cw76 VREF tq 2.25903e-15
Cw77 VREF xconv_d1 1.78e-18
Cw78 VREF xconv_na 6.111e-17
Cw79 VREF xconv_pb 5.22e-18
Cw80 VREF xconv_tail 7.272e-17
Cw81 VSS VTH 1.6972e-15
Cw82 VSS mem 1.35414e-14
Cw83 VSS pd 7.92343e-15
Cw84 VSS rstn 8.76207e-15
Cw85 VSS s1 2.25685e-15
Cw86 VSS s2 4.63393e-15
Cw87 VSS tq 7.59629e-15
Cw88 VSS xconv_cg 5.77278e-15
Cw89 VSS xconv_d1 2.11742e-15
Cw90 VSS xconv_na 2.98554e-15
Cw91 VSS xconv_pb 8.162e-16
Cw92 VSS xconv_tail 2.8633e-16
Cw93 VSS xint_i1 2.36096e-15
Cw94 VSS xint_i2 4.63974e-15
Cw95 VSS xthr_c1 1.24974e-15
Cw96 VSS xthr_e1 2.0051e-15
Cw97 VSS xthr_lb 3.57978e-15
Cw98 VSS xthr_m1 1.88503e-15
Cw99 VSS xthr_n1 2.87498e-15
Cw100 VSS xthr_o1 5.4482e-15
Cw101 VSS xthr_o2 2.36591e-15
Cw102 VSS xthr_o3 2.26115e-15
Cw103 VSS xthr_rst 3.17808e-15
Cw104 VSS xthr_s2n 7.1911e-16
Cw105 VSS xthr_s2p 1.6467e-16
Cw106 VSS xthr_s3n 7.0741e-16
Cw107 VSS xthr_s3p 1.6025e-16
Cw108 VSS xthr_sb 3.6013e-15
Cw109 VSS xthr_t1 3.49491e-15
Cw110 VSS xthr_x 3.4389e-15
Cw111 VTH mem 5.497e-17
Cw112 VTH rstn 5.402e-17
Cw113 VTH tq 2.60682e-15
Cw114 VTH xthr_c1 1.4936e-16
Cw115 VTH xthr_lb 1.17e-18
Cw116 VTH xthr_m1 3.38e-18
Cw117 VTH xthr_o1 5.422e-17
Cw118 VTH xthr_t1 1.7834e-16
Cw119 mem pd 1.48816e-15
Cw120 mem rstn 3.20212e-15
Cw121 mem tq 7.319e-17
Cw122 mem xint_i1 1.31981e-15
Cw123 mem xint_i2 4.68e-18
Cw124 mem xthr_lb 8.447e-17
Cw125 mem xthr_m1 1.4852e-16
Cw126 mem xthr_t1 1.7889e-16
Cw127 pd s1 2.41948e-15
Cw128 pd s2 1.52e-18
Cw129 pd tq 6.712e-17
Cw130 pd xconv_d1 3.5012e-16
Cw131 pd xconv_pb 3.83e-18
Cw132 pd xint_i1 1.22019e-15
Cw133 rstn tq 7.714e-17
Cw134 rstn xthr_c1 3.019e-16
Cw135 rstn xthr_e1 8.1965e-16
Cw136 rstn xthr_lb 3.1e-18
Cw137 rstn xthr_m1 2.41e-18
Cw138 rstn xthr_n1 1.27431e-15
Cw139 rstn xthr_o1 1.9476e-16
Cw140 rstn xthr_o2 8.1457e-16
Cw141 rstn xthr_o3 8.9671e-16
Cw142 rstn xthr_rst 1.65065e-15
Cw143 rstn xthr_s2n 2.546e-17
Cw144 rstn xthr_s3n 2.568e-17
Cw145 rstn xthr_sb 4.574e-17
Cw146 rstn xthr_x 8.153e-16
Cw147 s1 s2 2.4193e-15
Cw148 s1 xconv_cg 1.172e-17
Cw149 s1 xconv_d1 1.035e-17
Cw150 s1 xint_i1 7.836e-17
Cw151 s2 xconv_cg 1.306e-17
Cw152 s2 xint_i2 7.836e-17
Cw153 tq xconv_cg 2.77e-18
Cw154 tq xconv_d1 3.4421e-16
Cw155 tq xconv_pb 1.94e-18
Cw156 tq xthr_c1 9.941e-17
Cw157 tq xthr_lb 1.793e-16
Cw158 tq xthr_m1 1.006e-16
Cw159 tq xthr_o1 6.215e-17
Cw160 tq xthr_rst 9.574e-17
Cw161 tq xthr_t1 4.78e-16
Cw162 xconv_cg xconv_d1 3.4987e-16
Cw163 xconv_cg xconv_na 3.4614e-16
Cw164 xconv_cg xconv_tail 1.0094e-16
Cw165 xconv_d1 xconv_na 2.488e-17
Cw166 xconv_d1 xconv_tail 1.53e-18
Cw167 xconv_na xconv_tail 1.6761e-16
Cw168 xconv_pb xconv_tail 1.3535e-16
Cw169 xint_i1 xint_i2 2.4193e-15
Cw170 xthr_c1 xthr_lb 2.8535e-16
Cw171 xthr_c1 xthr_m1 2.30958e-15
Cw172 xthr_c1 xthr_o1 2.3307e-16
Cw173 xthr_c1 xthr_rst 3.0851e-16
Cw174 xthr_c1 xthr_t1 9.2327e-16
Cw175 xthr_e1 xthr_n1 7.57e-18
Cw176 xthr_e1 xthr_rst 5.2977e-16
Cw177 xthr_e1 xthr_x 5.2173e-16
Cw178 xthr_lb xthr_m1 9.7589e-16
Cw179 xthr_lb xthr_rst 1.884e-17
Cw180 xthr_lb xthr_t1 5.3817e-16
Cw181 xthr_m1 xthr_o1 2.03e-18
Cw182 xthr_m1 xthr_rst 7.35e-18
Cw183 xthr_m1 xthr_t1 1.03103e-15
Cw184 xthr_n1 xthr_o3 8.701e-17
Cw185 xthr_n1 xthr_s3n 5.96e-18
Cw186 xthr_n1 xthr_x 8.87e-17
Cw187 xthr_o1 xthr_o2 1.11215e-15
Cw188 xthr_o1 xthr_o3 5.48e-18
Cw189 xthr_o1 xthr_rst 7.5041e-16
Cw190 xthr_o1 xthr_s2n 3.058e-17
Cw191 xthr_o1 xthr_s2p 4.537e-17
Cw192 xthr_o2 xthr_o3 9.036e-16
Cw193 xthr_o2 xthr_rst 7.3904e-16
Cw194 xthr_o2 xthr_s2n 3.7333e-16
Cw195 xthr_o2 xthr_s2p 4.9439e-16
Cw196 xthr_o2 xthr_s3n 3.021e-17
Cw197 xthr_o2 xthr_s3p 3.584e-17
Cw198 xthr_o2 xthr_x 2.45e-18
Cw199 xthr_o3 xthr_rst 7.2801e-16
Cw200 xthr_o3 xthr_s3n 3.733e-16
Cw201 xthr_o3 xthr_s3p 5.033e-16
Cw202 xthr_o3 xthr_x 1.2179e-16
Cw203 xthr_rst xthr_sb 4.3188e-16
Cw204 xthr_rst xthr_x 5.2982e-16
Cw205 xthr_s2n xthr_s3n 5.65e-18
Cw206 xthr_s2p xthr_s3p 5.65e-18
.ends lif_neuron
