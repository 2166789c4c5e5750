a deck that names a subcircuit nobody defines
V1 a 0 1
X1 a 0 lif_missing
.control
set num_threads=1
op
print v(a)
.endc
.end
