# first-cut sizes of lif_neuron, widths and lengths in um, kept as a test case of the netlist command

size N 3
size M 3
size unit.w 4
size unit.fingers 4
size unit.l 1

size mim.w 3
size mim.l 3

size reset.fingers 4
size reset.w 1
size reset.l 0.25

size bias.w 1
size bias.l 2
size bias.diode 2
size bias.ota 1

size ota.pair.w 1
size ota.pair.l 1
size ota.load.w 1
size ota.load.l 2
size ota.skew 2
size comp.w 5
size comp.l 5

size cascode.w 2
size cascode.l 0.5
size copy.w 4
size copy.l 4

size stage1.pair.w 4
size stage1.pair.l 0.5
size stage1.load.w 2
size stage1.load.l 0.5
size stage1.idle.w 0.42
size stage1.idle.l 4
size stage1.track.w 1
size stage1.track.l 1
size stage1.track.ratio 3

size leak.sink.w 0.42
size leak.sink.l 8
size leak.mirror.w 1
size leak.mirror.l 1
size leak.out.w 1
size leak.out.l 2

size chain.n.w 0.42
size chain.n.l 0.5
size chain.p.w 1
size chain.p.l 0.5
size logic.l 0.18
size oneshot.w 1
size delay.slow.l 8
size delay.stages 4
size spike.w 6

size syn.unit.w 1.9
size syn.unit.l 2
size syn.switch.w 0.42
size syn.switch.l 0.5
