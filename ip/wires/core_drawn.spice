* wiring inside the blocks: lna_stage, cf_bank, bias_mirror and lna_buffer extracted
.param wire_stage=0 wire_bank=0 wire_mirror=0 wire_buffer=0
