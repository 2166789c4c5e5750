* lif_row in the form of Magic's flat extraction, two devices on MEM of each neuron
.subckt lif_row VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3 S3W0 S3W1 S3W2 S3W3 SPIKE0 SPIKE1 SPIKE2 SPIKE3
X0 xn0_mem xn0_pd xn0_xint_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
X1 xn1_mem xn1_pd xn1_xint_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
X2 xn2_mem xn2_pd xn2_xint_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
X3 xn3_mem xn3_pd xn3_xint_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1
C0 xn1_mem VSS 5.1e-14
.ends lif_row
