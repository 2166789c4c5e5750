* lif_row in the form of the schematic, MEM inside each neuron
.subckt lif_neuron VDD VDDA VSS IIN VREF VTH IBIAS SPIKE
XINT MEM PD VSS lif_integrator
.ends lif_neuron
.subckt lif_row VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3 S3W0 S3W1 S3W2 S3W3 SPIKE0 SPIKE1 SPIKE2 SPIKE3
XN0 VDD VDDA VSS IIN0 VREF VTH IBIAS SPIKE0 lif_neuron
XN1 VDD VDDA VSS IIN1 VREF VTH IBIAS SPIKE1 lif_neuron
XN2 VDD VDDA VSS IIN2 VREF VTH IBIAS SPIKE2 lif_neuron
XN3 VDD VDDA VSS IIN3 VREF VTH IBIAS SPIKE3 lif_neuron
.ends lif_row
