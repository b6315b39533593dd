* wiring inside the blocks: lna_stage, cf_bank and bias_mirror extracted
.param wire_stage=0 wire_bank=0 wire_mirror=0
