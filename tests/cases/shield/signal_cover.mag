magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 400 60
<< metal3 >>
rect -60 -60 460 120
rect 600 -60 800 120
<< labels >>
rlabel metal2 s 180 20 220 40 0 MEM
rlabel metal3 s 420 -40 440 -20 0 SIG
rlabel metal3 s 680 20 720 40 0 VSS
<< end >>
