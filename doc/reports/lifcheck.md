# Rate bracket of lifcheck

lifcheck judges every rate that the signoff run reports (the rate bench's full scale, the linearity points and the accuracy points) against a bracket computed from measurements of the extracted neuron that do not use the rate bench. `make lifcheck` first runs checks/hold.tcl, which fills checks/hold.sp for each corner and runs it in build/lifcheck/CORNER, three corners at a time, and then checks/lifcheck.tcl.

## Hold runs

The hold deck uses the corner's section of the kit's combined library with the corner's capacitor and resistor files, its temperature and supply, and the kit's ngspice compatibility mode, as signoff's benches do. VTH is held at 0.6 V so that the threshold chain stays at rest. For each input current that the report holds a point at, MEM is held at the point's crossing, driven to its reset level in 1 ns as the reset switch drives it, and released. This reproduces the charge that the reset's swing couples into PD, which speeds up the first part of every ramp. Two ramps are run, with 30% of the input stepped into MEM and out of it, and each is timed at every 50 mV grid voltage down to a whole grid step under the crossing. In each interval the difference of the two fall rates gives MEM's capacitance, because the unknown net current cancels, and either rate then gives the net current with no step.

Two more figures come from the same deck. The leak at the nominal V_TH with zero input is held exactly as the idle bench holds it, and must match the idle bench's leak_at_threshold within 1%, which ties the hold runs to signoff's models. RSTN is forced from VDD to 0 V at once with MEM released at the crossing, and the drop of MEM is the largest kick that RSTN's falling edge can give it.

## Bracket

The ramp time T(a, b) is the sum over the grid intervals of C·ΔV/I from level a down to level b. The swing of each point is taken from its own waveform, from the lowest MEM before the spike to the highest after it. RSTN's edge drops MEM past the end of the ramp in no time, so the ramp ends somewhere between the crossing and the crossing plus the kick.

    slow period = T(reset, crossing) · (1 + 1.5% + 3%) + t_ref + 3 ns
    fast period = T(reset, crossing + kick) · (1 − 1.5%) + t_ref

| Tolerance | Value | Reason |
|---|---|---|
| ramp_tolerance | 1% | The two stepped ramps gave the time of an unstepped ramp within 0.21% at every point of every corner, in a one-off run of the deck with a third, unstepped ramp. |
| step_tolerance | 0.5% | The ramp time on every other grid voltage must stay within this of the full grid, or the check fails. The largest difference in the run below was 0.38% (fs_cold, full scale). |
| release_tolerance | 3%, slow bound only | From the reset level to RSTN's falling edge, the released ramps ran from 0.3% longer to 2.5% shorter than the rate bench's at 10%, 50% and 100% of full scale, shortest at the hot corners. |
| dead_time | 3 ns, slow bound only | The ramp ends at RSTN's falling edge and starts again at the reset level, 1.1 ns to 2.0 ns outside SPIKE's width at half VDD in the full-scale waveforms of the run below. |
| kick | measured per point, fast bound only | The drop of MEM for an instant RSTN edge. The rate waveforms show 0.03 V to 0.07 V, because the reset switch conducts before a real edge ends. |
| reset_tolerance | 10 mV | A hold ramp serves a point only if it starts this close to the point's reset level. |
| leak_tolerance | 1% | The hold leak against the idle bench's. |

C_mem over the full-scale swing must also lie between the extracted MIM and coupling alone and the same with every device on MEM at its largest, which is the extracted count that lifcheck made before. This catches a C_mem read a factor of 2 wrong at every corner.

## Results

The figures below come from `make lifcheck` on the signoff run of signoff/neuron.toml on main at 12ab76c. Every reported rate of the six corners (14 points each) lay inside its bracket.

| Corner | C_mem over the swing (fF) | Extracted count (fF) | Kick (V) | Full-scale bracket (MHz) | Reported (MHz) | Width |
|---|---|---|---|---|---|---|
| tt | 55.95 | 39.12 to 76.65 | 0.146 | 1.1775 to 1.5080 | 1.2988 | 1.281 |
| ss_cold | 62.05 | 42.13 to 79.66 | 0.107 | 1.2957 to 1.6396 | 1.4862 | 1.265 |
| ff_hot | 51.31 | 36.46 to 74.00 | 0.170 | 1.1162 to 1.4268 | 1.1947 | 1.278 |
| fs_cold | 57.97 | 39.12 to 76.65 | 0.113 | 1.3945 to 1.7922 | 1.5870 | 1.285 |
| sf_cold | 58.32 | 39.12 to 76.65 | 0.127 | 1.3285 to 1.7069 | 1.5325 | 1.285 |
| fs_hot | 55.05 | 39.12 to 76.65 | 0.158 | 1.0460 to 1.3241 | 1.1226 | 1.266 |

The previous bracket at tt was 0.87 MHz to 2.04 MHz, 2.35 times wide. A rate 1.25 times the reported one lies at least 3.6% over the fast bound at every point (closest at ff_hot, 10% of full scale), and a rate 1/1.25 times the reported one lies at least 6.9% under the slow bound (closest at sf_cold, 20%). The unit tests show both at every corner on a copy of this run's full-scale figures.

The hold results under tests/cases/lifcheck/hold were written by checks/hold.tcl on the test report, with the accuracy runs that the tests add at tt, and the extracted netlist of this run.

## Simpler models that failed

A held DC current with MEM at 1.0 V to 1.95 V at full scale gives 63.9 nA to 84.4 nA at tt. With C_mem from the hold runs, that current and the full swing, the full-scale rates come out 1% to 10% under the rate bench's, furthest at the cold corners. The DC current misses two effects of the reset on PD, which MEM couples into through the integrator and the wiring. While MEM falls, PD sits under its DC level, and in the middle of the swing at tt the ramp's current was 63.5 nA against 65.7 nA to 67.5 nA held. At the reset, MEM's swing kicks PD up by about 60 mV, and the first 0.15 V of the ramp at tt took 84 ns in the rate bench, 95 ns in the released ramp and 113 ns from the held current. The rest of the difference is RSTN's kick at the end of the ramp, which the full swing counts as if MEM had integrated through it.

## What the check does not cover

- Stage 1 never switches in the hold runs. Its capacitance near V_TH and any charge that it couples into MEM while it decides are not in the ramp.
- The swing comes from the same waveform as the rate. A bench that misreads the crossing and the reset level together is not caught.
- The dead time is not measured. The 3 ns allowance holds for this build's waveforms only.
- The kick bound is two to five times the kick in the waveforms and sets most of the bracket's width on the fast side. A rate about 1.21 times too high at ff_hot and 10% of full scale would still pass, and so would one about 1.17 times too low at sf_cold and 20%.
- The release and dead-time allowances were measured on this build's waveforms. A later build whose released ramps drift further from the rate bench's is not flagged until a rate leaves its bracket.
- The Monte Carlo, energy and range runs are not bracketed.
- The hold runs take about 1.7 minutes on three cores after the signoff run.
