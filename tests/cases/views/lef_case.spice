* lef_case
.subckt lef_case VDD VSS IIN SPIKE
.ends lef_case
