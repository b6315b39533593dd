* wiring inside the blocks: lna_stage extracted, the rest from schematics
.param wire_stage=0 wire_bank=1 wire_mirror=1 wire_buffer=1
