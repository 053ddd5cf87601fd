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

The table below is written by `python3 -m thessa.results --run "CI, 2026-12-22"`
from `build/signoff/thessa/spec/values.csv` of the CI run of 2026-12-22 in a
clean clone (`.ci/run`). Every figure comes from the schematic with estimated
wire loads. No layout is drawn yet, so no figure comes from an extracted
netlist, and no figure comes from the model, which is not built yet. Each
figure is the worst over the row's corners (and mismatch samples).

| Row | Limit | Figure | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| offset | ≤ 500 uV | no value | | | open | |
| sndr | ≥ 72 dB | no value | | | open | |
| noise | ≤ 25 uV | 13.858 | fast temp=105 | schematic | met | CI, 2026-12-22 |
| ota_gain | ≥ 55 dB | 70.535 | fast | schematic | met | CI, 2026-12-22 |
| ota_pm | ≥ 60 deg | 83.046 | fast | schematic | met | CI, 2026-12-22 |
| supply | ≤ 120 uA | 44.778 | tt | schematic | met | CI, 2026-12-22 |
| model_agreement | ≤ 0.1 %FS | no value | | | open | |
| sndr_stretch | ≥ 78 dB | no value | | | open | |
| offset_stretch | ≤ 150 uV | no value | | | open | |
| function_typical | ≤ 2000 uV | 98.17 | tt | schematic | met | CI, 2026-12-22 |
| function | ≤ 2000 uV | no value | | | open | |
| cmfb_settle | ≤ 16 cycles | 5 | slow | schematic | met | CI, 2026-12-22 |
| cmfb_overshoot | ≤ 30 % | 0 | tt | schematic | met | CI, 2026-12-22 |
| decimator_bench | ≤ 0 outputs | no value | | | open | |
| decimator_outputs | ≥ 1000 outputs | no value | | | open | |
| decimator_reset | ≤ 0 outputs | no value | | | open | |
| decimator_reset_checks | ≥ 100 outputs | no value | | | open | |
| flow_setup | ≥ 0 ns | no value | | | open | |
| flow_hold | ≥ 0 ns | no value | | | open | |
| flow_route | ≤ 0 violations | no value | | | open | |
| flow_derate | ≥ 5 % | no value | | | open | |
| flow_period | ≤ 3906.25 ns | no value | | | open | |
| dout_match | ≤ 0 cycles | no value | | | open | |
| chop_after_phi2 | ≥ 3 ns | no value | | | open | |
| chop_before_phi1 | ≥ 3 ns | no value | | | open | |

A row with a run that stopped has no value in the table. In that CI run the
measured runs gave: offset 86.7 and 256.3 µV at tt, 126.3 µV at slow and
251.7, 318.4 and 387.8 µV at fast (three samples of nine stopped); function
error 98.2 µV at tt and 361.8 µV at fast; DOUT errors 0 at tt and fast; the
chopper edge 13.7 ns after phi2's fall and 10.2 ns before phi1's rise at tt,
10.4 ns and 10.1 ns at fast. Every run at slow but one offset sample, and one
offset sample at tt, stopped in ngspice with NaN at a clock edge
(`doc/failures.rst`). These rows stand in `signoff/pending`.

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

## Run time

`make timing` runs the supply ramp and 16 clock cycles of the whole modulator
on one core. On 2026-12-22 it took 103.9 s of CPU at tt and 116.5 s at slow,
which is 6.5 s and 7.3 s per cycle, against a budget of 1.5 s per
cycle at slow. The budget is missed and stands in `signoff/pending`. Most of
the time goes into the clock generator's self-timed edges, which the
simulator follows with trtol=1 to stay clear of NaN.

The whole CI run (`.ci/run` in a clean clone, 8 cores) took 29.5 minutes of
wall time and 190.4 minutes of CPU on 2026-12-22, and ended SIGNOFF OPEN.

## Documents

`doc/design_review.rst` holds the design review table with the test that
covers each case, and `doc/failures.rst` the design failures met so far.
