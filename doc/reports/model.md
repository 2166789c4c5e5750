# Verilog-A model

models/lif_neuron.va models the firing rate of lif_neuron for system simulation. It has the eight pins of the subcircuit in the same order and two internal nodes, the membrane `mem` and the reset latch `fire`. `make model` compiles it with OpenVAF into build/models/lif_neuron.osdi, and `rate-sizer model` writes build/models/lif_neuron_params.spice with one card for each corner. The README shows how a deck loads both.

## Equations

IIN is held at VREF by a conductance g_in of 1 mS from VDDA, and the current drawn out of the pin is

    I = g_in · (V(VREF) − V(IIN))

A current pushed into the pin counts as zero. While the latch is low, MEM falls from the top of its swing, V(VTH) + ΔV:

    C_mem · dV(mem)/dt = −gain · (I − I_leak · tanh((V(VTH) + ΔV − V(mem)) / 0.2 mV))

The leak term vanishes at the top, so that MEM rests there when the input is under the leak. The latch is set when MEM falls through V(VTH). While it is set, MEM is charged back to the top by gain · C_mem · ΔV / T_ref more than the input takes, which lasts T_ref / gain, and the latch clears once MEM is back. SPIKE is driven to VDD through 1 kΩ while the latch is set and to VSS otherwise, which into the 100 fF load gives a rise to 90% of VDD in 0.23 ns. The rate is therefore

    f = gain / (C_mem · ΔV / (I − I_leak) + T_ref)

The oscillator's only DC solution balances MEM at the threshold, so the operating point holds MEM at the top and the latch low, and every transient starts from there. The model bounds ngspice's step near the threshold and through each spike. With ngspice's default tolerances the rate then lands within 0.2% of the formula, and the unit test's hand point (50 fF, 0.8 V, 1 ns, 0.5 nA, gain 0.9 at 40.5 nA) fires at 898.6 kHz against 899.10 kHz.

## Parameters

| Parameter | Meaning | Source |
|---|---|---|
| c_mem | capacitance of MEM | predict.tcl: the extracted wiring of the characterisation's probe, the device capacitance fitted to the characterised rate points, and the MIM at its sized plate with the corner's capacitor model |
| delta_v | swing of MEM | predict.tcl: the mean reset level less the mean crossing over the characterised rate points |
| t_ref | dead time | predict.tcl: the mean SPIKE width at half VDD over the rate points |
| leak | leak of MEM toward VDD | characterisation.tcl, MEM held at 1.2 V with zero input, through predict.tcl |
| gain | scale of the rate | rate-sizer model, from the whole-neuron points of characterisation.tcl |

g_in, r_out, the 50 MΩ load on IBIAS and the latch's widths and time constant are fixed in the model and are not written to the cards.

## Gain

With the prediction's parameters alone the formula runs fast at full scale, by 5.8% (ff_hot) to 10.6% (fs_cold) against the extracted neuron in the runs below. characterise therefore runs the extracted probe of lif_neuron as a whole neuron, with its own converter feeding PD and TQ, at 10%, 55% and 100% of its full-scale estimate (6.92 nA, 38.0 nA and 69.2 nA) at every corner. The probe is the full layout at the provisional sizes, a MIM of 3 by 3 µm and four reset fingers. `rate-sizer model` computes the formula's rate at those currents with the probe's own C_mem, which is the prediction's with the provisional MIM, and fits one gain for each corner by least squares:

    gain = Σ f_formula(I_k) · f_probe(I_k) / Σ f_formula(I_k)²

The error is not a pure scale. The probe runs 1.2% to 5.4% faster than the formula at 10% of the estimate and 4.6% to 8.2% slower at full scale, because MEM's dip past V_TH grows with the input while the formula takes its mean over the rate points. The fit leans toward full scale, where the rates are largest, and leaves the model about 1% of the full-scale rate slow at 10%.

A gain fitted in the same way to the characterised rate points of the integrator and threshold chain is not used. Their deck drives PD and TQ from ideal sources and misses the converter's share of the error, and against the linearity waveforms of the signoff run of fd4a24d it left about 4.9% at fs_cold.

## Agreement with the extracted neuron

The model bench runs the extracted neuron and the model at 10%, 32.5%, 55%, 77.5% and 100% of full scale (61.8 nA), each for four periods that the prediction (the neuron) or the corner's card (the model) gives. model_err_pct is the largest difference of the two rates in % of the neuron's rate at full scale. The figures come from `signoff sim signoff/neuron.toml model --corner CORNER`, one corner at a time, with signoff 1.6c on commit 7d68f0f.

| Corner | Gain | Neuron at full scale (MHz) | Model at full scale (MHz) | Formula without gain (MHz) | model_err_pct (%) |
|---|---|---|---|---|---|
| tt | 0.9465 | 1.3515 | 1.3766 | 1.4559 | 1.856 |
| ss_cold | 0.9243 | 1.5388 | 1.5612 | 1.6888 | 1.456 |
| ff_hot | 0.9579 | 1.2564 | 1.2728 | 1.3289 | 1.310 |
| fs_cold | 0.9301 | 1.6348 | 1.6794 | 1.8085 | 2.726 |
| sf_cold | 0.9251 | 1.6468 | 1.6739 | 1.8107 | 1.643 |
| fs_hot | 0.9595 | 1.1315 | 1.1516 | 1.2000 | 1.778 |

At every corner the largest difference is at full scale, where the model is fast, and at 10% the model is 0.8% to 1.1% of the full-scale rate slow. The fault model_cmem_double writes C_mem twice too large into every card. Applied to a copy of commit 7d68f0f and run at tt, the model fired at 0.688 MHz at full scale against 1.352 MHz, and model_err_pct read 49.065.

## What the model does not cover

- The rate follows the card alone. Temperature, VDD and the voltage on VTH do not move it, because VTH moves the threshold and the top of the swing together.
- MEM's top, V(VTH) + ΔV, lies 0.19 V (ss_cold) to 0.26 V (ff_hot) above VDD, higher than the neuron's reset kick, and MEM climbs to it linearly over the whole spike where the neuron's reset is done in a fraction of a nanosecond.
- There is no mismatch, so the spread of the mc row is not in the model.
- No supply current is modelled beyond the input from VDDA and SPIKE's drive from VDD, so energy and idle power cannot be read from it. IBIAS only sinks its current into 50 MΩ.
- IIN's impedance is a fixed 1 kΩ to VREF, not the regulated cascode's, which holds the node a few tens of millivolts below VREF.
- The model follows an input step at once. The neuron's dead time and overshoot after a zero input are not modelled.
- The gain comes from the probe at the provisional sizes, not from the final layout. The bench above is what shows that it carries over, by the margins in the table.
