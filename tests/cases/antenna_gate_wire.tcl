# A lone nfet whose gate carries a met1 wire of LENGTH um, written to antenna_gate_wire.gds
load antenna_gate_wire
box 0um 0um 1um 0.42um
paint ndiff
box 0.4um -0.2um 0.55um 0.62um
paint poly
box 0.4um 0.62um 0.75um 1.0um
paint poly
box 0.42um 0.7um 0.6um 0.88um
paint pc
box 0.3um 0.6um 0.8um 1.1um
paint li
box 0.4um 0.7um 0.6um 0.9um
paint mcon
box 0.3um 0.6um ${LENGTH}um 2.0um
paint m1
gds write antenna_gate_wire.gds
quit -noprompt
