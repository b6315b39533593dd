* wiring inside the blocks: every block from its schematic
.param wire_stage=1 wire_bank=1 wire_mirror=1 wire_buffer=1
