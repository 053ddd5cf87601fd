Thessa whole modulator, 16 sample periods for the CPU time per cycle
.param vdiff=0.2 cycles=16
.include $ROOT/benches/modulator.inc
.include $ROOT/cells/thessa.spice
.end
