magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 520 480
<< end >>
