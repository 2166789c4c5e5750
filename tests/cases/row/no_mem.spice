* lif_row whose neurons' MEM lost its name, as after a flattening that numbers every net
.subckt lif_row VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3 S3W0 S3W1 S3W2 S3W3 SPIKE0 SPIKE1 SPIKE2 SPIKE3
X0 a_12_34# a_56_78# a_90_12# VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
X1 xn1_memory a_56_78# a_90_12# VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
.ends lif_row
