magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 400 60
<< labels >>
rlabel metal2 s 180 20 220 40 0 MEM
<< end >>
