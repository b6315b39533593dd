* wiring inside the blocks: bias_mirror extracted, the rest from schematics
.param wire_stage=1 wire_bank=1 wire_mirror=0 wire_buffer=1
