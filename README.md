# Thessa

Thessa is a chopper-stabilized, second-order, single-bit delta-sigma modulator
for the fuel-gauge channel of a power-management chip, on IHP SG13G2 with the
1.2 V sg13_lv devices. It samples at 256 kHz for a 1 kHz band (OSR 128), with
a full scale of ±0.4 V differential, and is built for low residual offset
without trim, because a coulomb counter integrates the shunt voltage for hours.

Both integrators are mirrored integrators that share one fully differential
OTA on interleaved phases. The choppers sit between the OTA terminals and the
feedback bus, so only Ch1 and Ch2 are chopped, and the critical chopper flips
in the gap after phi2, when Ch1 is isolated. Its error charge waits on the bus
and enters Ch2 in the next phi1, where it is high-pass shaped. The bit is
chopped back to baseband in logic (y = c·d).

```
 inp/inn -> chopper_in -> Cs1 (1.25 pF) --phi2--+            +-- chopper_ota (critical) -- Ch1 10 pF (phi2)
                                                 |            |                             Ch2 2 pF (phi1)
            C2 1 pF, C3 0.125 pF --phi1----------+-- ota -----+-- chopper_ota (output) --------+
                     ^                                |
                     +-- OTA output (phi2) ---- cmfb, comparator (reads int2 at the end of phi1)
 comparator d -> DAC1 (Cs1 bottom plate, phi2), DAC2 (C3), clockgen: dout = y = XNOR(c, d), latched in the next phi1
```

## Blocks

| Cell | Function |
|---|---|
| clockgen | non-overlapping phi1/phi2 with early phases, chopper states ci and c, DAC gating on the comparator's completion, DOUT latch, reset |
| chopper_in | input chopper, CMOS switches |
| sampler | Cs1, C2, C3 with their switches and the DAC, 10 pF decoupling on VREFP, VREFN and VCM |
| ota | folded-cascode OTA, PMOS input pair |
| cmfb | switched-capacitor common-mode feedback, output common mode 0.4 V |
| chopper_ota | four-switch NMOS chopper, at the OTA input and output |
| feedback | Ch1 and Ch2 with their phase switches |
| comparator | dynamic latched comparator with SR latch and completion output |
| bias | bias voltages mirrored from IBIAS |
| thessa | top level, wires the blocks (cells/thessa.spice) |

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 0.1 V to 0.5 V, 0.3 V common mode |
| vrefp, vrefn, vcm | reference | 0.5 V, 0.1 V, 0.3 V |
| ibias | input | 5 µA into the pin |
| clk | input | 256 kHz, DVDD logic level |
| rstn | input | active low, clears the divider and the DOUT register |
| dout | output | baseband bitstream y, high for +1, one cycle after the bit |
| d | output | comparator bit, for test |
| avdd, dvdd, vss | supply | 1.08 V to 1.32 V |

## Results

RESULTS_TABLE

## Running

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3.11 with NumPy and pytest, GNU make, and `signoff`, the
sign-off command installed on the build machine. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

| Command | Does |
|---|---|
| `make` | runs the whole modulator at tt (+0.2 V in) and prints its rows |
| `.ci/run` | installs pytest and NumPy, then `make check`: pytest, `signoff run signoff/thessa.toml` and the pending list |
| `make timing` | CPU time of the timing bench (ramp and 16 cycles) at tt and slow |

## Documents

`doc/design_review.rst` holds the review table of the plan with the test that
covers each case, and `doc/failures.rst` the design failures met so far.
