* wiring inside the blocks: lna_buffer extracted, the rest from schematics
.param wire_stage=1 wire_bank=1 wire_mirror=1 wire_buffer=0
