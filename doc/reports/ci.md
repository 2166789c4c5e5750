# CI time

The architecture gives CI 60 minutes on a machine of two cores, 10 for the build, 5 for the unit tests, 30 for the neuron's sign-off and 15 for the row's. The run of `.ci/run` on a clean clone of branch i13 at commit 7e0f140, with an empty HOME, took 31.7 minutes of wall time on this machine's eight cores and 148.8 minutes of processor time (145.6 minutes of user time and 3.3 of system time). On two cores the same work needs at least half of the processor time, 74 minutes, so CI misses its budget. The run was not repeated on two cores, because it would take longer than the time that was left.

| Stage | Wall time on eight cores |
|---|---|
| Characterisation, 90 ngspice runs | 91 s |
| Neuron's specification, six corners | 203 s |
| Neuron's 8 faults, each with its own build | 560 s |
| Row's specification, six corners | 360 s |
| Row's fault, with its build | 456 s |

The faults cost most, because every patch that touches the layout's code or the netlist rebuilds the characterisation in the fault's copy. The row's weights bench is about 60% of the row's specification, fifteen codes in four runs of the whole row at each corner.
