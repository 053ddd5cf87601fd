Thessa whole modulator at +0.1 V, for the model's agreement
* Written for benches/model_agree.py, which puts the corner's header and
* netlist in front and replaces ROOT by the project's folder.
.param vdiff=0.1 cycles=208
.include ROOT/benches/modulator.inc
.include ROOT/cells/thessa.spice
.end
