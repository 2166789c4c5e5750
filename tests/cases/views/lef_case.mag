magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 200 200 800 260
<< metal3 >>
rect 0 0 60 1000
rect 940 0 1000 1000
rect 200 400 260 600
rect 740 400 800 600
<< labels >>
rlabel metal3 s 0 900 60 1000 0 VDD
port 1 nsew power bidirectional
rlabel metal3 s 940 900 1000 1000 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 s 200 400 260 600 0 IIN
port 3 nsew signal bidirectional
rlabel metal3 s 740 400 800 600 0 SPIKE
port 4 nsew signal bidirectional
<< end >>
