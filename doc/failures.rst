Design failures
===============

Each entry is a failure met while building the design, with its cause and
the fix. Runs are named by their bench and corner.

PMOS reference switches at VREFN
--------------------------------

The first whole-modulator run (timing bench, tt) stopped after 3 cycles with
"timestep too small" at node vrefp. The DAC carried a PMOS beside each NMOS at
VREFN (0.1 V), where it is never on. Removing those two devices let the
4-cycle run finish. Later runs still stopped, at clock edges, until the clock
source was changed (next entry), so these PMOS devices are not shown to be the
cause. They stay out, because the NMOS alone carries 0.1 V at every corner.

PULSE clock source stops the transient
--------------------------------------

tran_dc at tt stopped with "timestep too small" exactly at a rising clock
edge (37.34375 µs and 60.78125 µs, both 10 µs plus a whole number of periods),
whatever the tolerances, the solver, gmin, rshunt or minbreak. The reported
node was always a reference. Replacing the PULSE source of the bench clock
with a repeating PWL of the same 2 ns edges let the same run finish. The cause
inside ngspice was not found.

MIM capacitors above the model's range
--------------------------------------

Ch1 and the 10 pF decoupling capacitors were first drawn as single
81.6 µm plates, but the kit models cap_cmim from 7 µm to 75 µm a side. Each is
now two 57.65 µm plates in parallel.
