* wiring inside the blocks: cf_bank extracted, the rest from schematics
.param wire_stage=1 wire_bank=0 wire_mirror=1 wire_buffer=1
