Thessa whole modulator at +0.1 V, for the model's agreement
* thessa/blocks.py runs this deck with the corner's header and netlist
* included after the title, and reads in each file that it includes from ROOT/.
.param vdiff=0.1 cycles=208
.include ROOT/benches/modulator.inc
.include ROOT/cells/thessa.spice
.end
