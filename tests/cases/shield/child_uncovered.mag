magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 60 300
<< metal3 >>
rect -60 -60 120 300
use shield_leaf shield_leaf_0
timestamp 0
transform 1 0 0 0 1 300
box 0 0 400 60
<< labels >>
rlabel metal2 s 20 100 40 120 0 MEM
rlabel metal3 s 80 -40 100 -20 0 VSS
<< end >>
