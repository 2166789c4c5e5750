# target rate curve of lif_neuron and the choices that the designer fixes

target kit sky130A
target rate_fs 1.2e6
target range 0.1 1.0
target supply 1.62 1.8 1.98
target corners tt ss_cold ff_hot fs_cold sf_cold fs_hot
target cmem_floor 50e-15

# integrator height and stack unit, nfet_01v8_lvt
choice M 3
choice unit.w 3.2
choice unit.fingers 5
choice unit.l 1

# reset finger, counted by size
choice reset.w 1
choice reset.l 0.25

# converter
choice bias.w 2
choice bias.l 1
choice bias.diode 4
choice bias.ota 2
choice ota.pair.w 1
choice ota.pair.l 1
choice ota.load.w 1
choice ota.load.l 2
choice ota.skew 2
choice comp.w 5
choice comp.l 5
choice cascode.w 2
choice cascode.l 0.5
choice copy.w 4
choice copy.l 2

# threshold chain
choice stage1.pair.w 4
choice stage1.pair.l 0.5
choice stage1.load.w 8
choice stage1.load.l 0.5
choice stage1.idle.w 1.26
choice stage1.idle.l 1
choice stage1.track.w 1
choice stage1.track.l 1
choice stage1.track.ratio 2
choice leak.sink.w 0.42
choice leak.sink.l 1
choice leak.mirror.w 1
choice leak.mirror.l 1
choice leak.out.w 1
choice leak.out.l 2
choice chain.n.w 0.42
choice chain.n.l 0.35
choice chain.p.w 0.55
choice chain.p.l 0.35
choice logic.l 0.18
choice oneshot.w 4
choice delay.slow.l 1
choice delay.stages 2
choice spike.w 6

# synapse of the row, nfet_01v8 switches over units whose width size computes
choice syn.unit.l 2
choice syn.switch.w 0.42
choice syn.switch.l 0.5
