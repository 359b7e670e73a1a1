* sram64x4 read access for the model bench, shortened
.options klu
.include header.spice
.include cells.spice
.include sequencer.spice
.include model_top.spice
.end
