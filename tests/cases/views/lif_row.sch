v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lif_row.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -20 -40 1 0 {name=p1 lab=VDD}
C {ipin.sym} 20 -40 1 0 {name=p2 lab=VDDA}
C {ipin.sym} 0 420 3 0 {name=p3 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p4 lab=VREF}
C {ipin.sym} -100 20 0 0 {name=p5 lab=VTH}
C {ipin.sym} -100 40 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -100 60 0 0 {name=p7 lab=IUNIT}
C {ipin.sym} -100 80 0 0 {name=p8 lab=S0W0}
C {ipin.sym} -100 100 0 0 {name=p9 lab=S0W1}
C {ipin.sym} -100 120 0 0 {name=p10 lab=S0W2}
C {ipin.sym} -100 140 0 0 {name=p11 lab=S0W3}
C {ipin.sym} -100 160 0 0 {name=p12 lab=S1W0}
C {ipin.sym} -100 180 0 0 {name=p13 lab=S1W1}
C {ipin.sym} -100 200 0 0 {name=p14 lab=S1W2}
C {ipin.sym} -100 220 0 0 {name=p15 lab=S1W3}
C {ipin.sym} -100 240 0 0 {name=p16 lab=S2W0}
C {ipin.sym} -100 260 0 0 {name=p17 lab=S2W1}
C {ipin.sym} -100 280 0 0 {name=p18 lab=S2W2}
C {ipin.sym} -100 300 0 0 {name=p19 lab=S2W3}
C {ipin.sym} -100 320 0 0 {name=p20 lab=S3W0}
C {ipin.sym} -100 340 0 0 {name=p21 lab=S3W1}
C {ipin.sym} -100 360 0 0 {name=p22 lab=S3W2}
C {ipin.sym} -100 380 0 0 {name=p23 lab=S3W3}
C {opin.sym} 100 0 0 0 {name=p24 lab=SPIKE0}
C {opin.sym} 100 20 0 0 {name=p25 lab=SPIKE1}
C {opin.sym} 100 40 0 0 {name=p26 lab=SPIKE2}
C {opin.sym} 100 60 0 0 {name=p27 lab=SPIKE3}
