magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 400 60
<< metal3 >>
rect -40 -60 420 120
<< labels >>
rlabel metal2 s 180 20 220 40 0 MEM
rlabel metal3 s 380 -40 400 -20 0 VSS
<< end >>
