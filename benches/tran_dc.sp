Thessa whole modulator at +0.2 V
.param vdiff=0.2 cycles=208
.include $ROOT/benches/modulator.inc
.include $ROOT/cells/thessa.spice
.end
