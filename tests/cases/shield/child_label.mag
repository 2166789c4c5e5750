magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -60 -60 460 120
use shield_labelled_leaf shield_labelled_leaf_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 400 60
<< labels >>
rlabel metal3 s 420 -40 440 -20 0 VSS
<< end >>
