Thessa whole modulator at zero input
.param vdiff=0 cycles=208
.include $ROOT/benches/modulator.inc
.include $ROOT/cells/thessa.spice
.end
