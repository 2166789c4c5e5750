magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -200 -200 800 800
<< mimcap >>
rect 0 0 600 600
<< mimcapcontact >>
rect 100 100 500 500
<< metal4 >>
rect 60 60 540 540
<< metal5 >>
rect -60 -60 660 660
<< labels >>
rlabel metal4 s 80 80 100 100 0 MEM
rlabel metal5 s 620 620 640 640 0 VSS
<< end >>
