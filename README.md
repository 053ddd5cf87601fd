# Thessa

Thessa is a chopper-stabilized, second-order, single-bit delta-sigma modulator
for the fuel-gauge channel of a power-management chip, on IHP SG13G2 with the
1.2 V sg13_lv devices. It samples at 256 kHz for a 1 kHz band (OSR 128), with
a full scale of ±0.4 V differential, and is built for low residual offset
without trim, because a coulomb counter integrates the shunt voltage for hours.

Both integrators are mirrored integrators that share one fully differential
OTA on interleaved phases. The choppers sit between the OTA terminals and the
feedback bus, so only Ch1 and Ch2 are chopped, and the critical chopper flips
in gap 2, a master-clock period after phi2e has isolated Ch1. Its error charge
waits on the bus and enters Ch2 in the next phi1, where it is high-pass
shaped. The bit is chopped back to baseband in logic (y = c·d).

```
 inp/inn -> chopper_in -> Cs1 (1.25 pF) --phi2--+            +-- chopper_ota (critical) -- Ch1 10 pF (phi2e)
                                                 |            |                             Ch2 2 pF (phi1)
            C2 1 pF, C3 0.125 pF --phi1----------+-- ota -----+-- chopper_ota (output) --------+
                     ^                                |
                     +-- OTA output (phi2) ---- cmfb, comparator (latches int2 as phi1e falls)
 comparator d -> DAC1 (Cs1 bottom plate) and DAC2 (C3), gated by phi2; clockgen: dout = y = XNOR(c, d), latched in phi2
```

## Results

The table below is written by `python3 -m thessa.results --run "CI, 2026-12-25"`
from `build/signoff/thessa/spec/values.csv` of the clean-clone CI run of
2026-12-25 at commit 333bead (`bash .ci/run` with an empty HOME, in a clone
beside ../shared, so signoff compared the lock: SIGNOFF PASS for
signoff/core.toml and for signoff/thessa.toml, 84.3 minutes).
Every figure is the worst over the row's corners. "schematic" is a transistor
bench with the drawn core extracted and the other blocks as schematics,
"model" the Python model with its parameters from such block runs at the same
corner, "RTL" the decimator in Icarus and "routed layout" the decimator after
the OpenROAD flow. Every binding row is met, and both stretch rows. The SNDR
stretch row reads 78.02 dB at fast, 0.02 dB over its 78 dB; the same circuit
read 77.85 dB before the time-step change of this run, so the margin is
within the simulator's spread. `signoff/pending` holds the project's own rows
that are not met: the CPU time a cycle, CI's wall time and the offset's
\|mean\| + 3σ at fast.

The offset over 30 mismatch draws a corner (`make montecarlo`, transfer run,
commit 124e3f9, the circuit of a70ae6c) is 47.4 µV at tt, 31.0 µV at slow and
204.3 µV at fast as \|mean\| + 3σ, against a goal of 150 µV. The offset
budget at tt and at fast, the comparison with the CI draws and `make
agreement` at three corners are in the verification chapter.

| Row | Limit | Figure | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| offset | ≤ 500 uV | 121.653 | fast sample 2 | schematic | met | CI, 2026-12-25 |
| sndr | ≥ 72 dB | 78.0234 | fast | model | met | CI, 2026-12-25 |
| noise | ≤ 25 uV | 14.1148 | fast temp=105 | schematic | met | CI, 2026-12-25 |
| ota_gain | ≥ 55 dB | 68.0537 | fast | schematic | met | CI, 2026-12-25 |
| ota_pm | ≥ 60 deg | 76.5492 | fast | schematic | met | CI, 2026-12-25 |
| supply | ≤ 120 uA | 43.6414 | tt | schematic | met | CI, 2026-12-25 |
| model_agreement | ≤ 0.1 %FS | 0.000646 | tt | model and schematic | met | CI, 2026-12-25 |
| sndr_stretch | ≥ 78 dB | 78.0234 | fast | model | met (stretch) | CI, 2026-12-25 |
| offset_stretch | ≤ 150 uV | 121.653 | fast sample 2 | schematic | met (stretch) | CI, 2026-12-25 |
| function_typical | ≤ 2000 uV | 13.084 | tt | schematic | met | CI, 2026-12-25 |
| function | ≤ 2000 uV | 77.361 | fast | schematic | met | CI, 2026-12-25 |
| cmfb_settle | ≤ 16 cycles | 7 | tt | schematic | met | CI, 2026-12-25 |
| cmfb_overshoot | ≤ 30 % | 0.00525056 | tt | schematic | met | CI, 2026-12-25 |
| decimator_bench | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-25 |
| decimator_outputs | ≥ 1000 outputs | 1312 | none, logic | RTL | met | CI, 2026-12-25 |
| decimator_reset | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-25 |
| decimator_reset_checks | ≥ 100 outputs | 128 | none, logic | RTL | met | CI, 2026-12-25 |
| flow_setup | ≥ 0 ns | 3121.96 | slow and fast | routed layout | met | CI, 2026-12-25 |
| flow_hold | ≥ 0 ns | 0.126 | slow and fast | routed layout | met | CI, 2026-12-25 |
| flow_route | ≤ 0 violations | 0 | slow and fast | routed layout | met | CI, 2026-12-25 |
| flow_derate | ≥ 5 % | 5 | slow and fast | routed layout | met | CI, 2026-12-25 |
| flow_period | ≤ 3906.25 ns | 3906.25 | slow and fast | routed layout | met | CI, 2026-12-25 |
| dout_match | ≤ 0 cycles | 0 | tt | schematic | met | CI, 2026-12-25 |
| chop_after_phi2 | ≥ 3 ns | 488.021 | slow | schematic | met | CI, 2026-12-25 |
| chop_before_phi1 | ≥ 3 ns | 488.358 | fast | schematic | met | CI, 2026-12-25 |
| function_margin | ≤ 200 uV | 77.361 | fast | schematic | met | CI, 2026-12-25 |
| plate_margin | ≥ 50 mV | 186.055 | tt | schematic | met | CI, 2026-12-25 |
| gain_boost_pm_p | ≥ 60 deg | 69.5948 | slow | schematic | met | CI, 2026-12-25 |
| gain_boost_overshoot_p | ≤ 10 % | 8.89653 | slow | schematic | met | CI, 2026-12-25 |
| gain_boost_pm_n | ≥ 60 deg | 69.6031 | slow | schematic | met | CI, 2026-12-25 |
| gain_boost_overshoot_n | ≤ 10 % | 8.89124 | slow | schematic | met | CI, 2026-12-25 |
| comparator_bits | ≤ 0 bits | 0 | tt | schematic | met | CI, 2026-12-25 |
| comparator_decide | ≤ 5 ns | 1.74 | slow | schematic | met | CI, 2026-12-25 |
| clockgen_logic | ≤ 0 cycles | 0 | tt | schematic | met | CI, 2026-12-25 |
| clockgen_power | ≤ 10 uW | 1.54996 | fast | schematic | met | CI, 2026-12-25 |
| decimator_other_ratio | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-25 |

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), KLayout with its Python module, Magic and Netgen (for the drawn
core), Icarus Verilog and cocotb 2.1.0 (for the decimator's benches),
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`, for the decimator's flow), Python 3.11 with NumPy,
Matplotlib and pytest, GNU make, and `signoff`, the sign-off command installed
on the build machine. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

## Commands

| Command | Does |
|---|---|
| `make` | draws the core, runs the whole modulator at tt (+0.2 V in) and prints its rows |
| `.ci/run` | installs pytest, NumPy, Matplotlib and cocotb, then `make check`: pytest, the layout, the coupling check, `signoff run` on signoff/core.toml and signoff/thessa.toml, and the pending list |
| `make layout` | writes the GDS of the drawn core to build/gds |
| `bash flow/run.sh` | routes the decimator in build/flow and prints its timing and DRC figures |
| `make robust` | the offset bench with a second draw of mismatch (`--seed 2`, three samples) at tt, slow and fast, outside CI |
| `make timing` | CPU time of the timing bench (ramp, reset and 16 sample periods) at tt and slow |
| `make budget` | offset on the extracted core with mismatch on one block at a time, and once with none (`BUDGET_CORNER=fast`, `BUDGET_BENCH=transfer` for the transfer run) |
| `make montecarlo` | the transfer run's residual at 0 V for 30 mismatch draws at tt, slow and fast, its mean, σ and \|mean\| + 3σ, and `doc/montecarlo.png`; then the three `--seed 2` draws of `make robust` |
| `make agreement` | model against transistors at +0.1 V (model_agree) at tt, slow and fast, outside CI |
| `make couplings` | extracts the core and prints each coupling beside its mirror, failing on an unbalanced one |
| `make plots` | the datasheet's plots from the runs of the last `make check` (`RUNS=` another spec folder) |
| `make crossings` | the shortest bench of each block at the four crossings |
| `make decimator` | the decimator's cocotb bench and its reset test |
| `make model` | the model's SNDR with its block runs at tt, slow and fast |
| `make model-mismatch` | the same with three mismatch samples at each corner, for the OTA's own offset |

## Documents

The datasheet (`doc/datasheet.rst`) describes the design, its blocks, ports
and timing, the drawn core, the decimator and its layout, the model and the
results with their sources. The verification chapter (`doc/verification.rst`)
holds the whole-modulator runs, the Monte Carlo of the offset, the coupling
check, the tests, the run time, the offset budget and the crossings. `doc/design_review.rst` holds the design
review table with the test that covers each case, and `doc/failures.rst` the
design failures met so far, with the attempts on the whole-modulator runs.
