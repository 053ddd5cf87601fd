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

## Clock phases

clk is a 1.024 MHz master clock (Tm = 976.6 ns, four periods a sample
period), and the clock generator uses both of its edges. A Johnson counter of
four flip-flops on the falling edges counts the eight falling edges of two
sample periods, and the master latches of its stages give copies on the
rising edges. Every phase is the exclusive or of two counter outputs that
toggle on different master edges, so no decoded phase can glitch, and every
phase, chopper, comparator and DAC edge follows a master edge by a few gate
delays. The gaps, the early-phase leads and the chopper's distances are
therefore whole half periods of the master clock at every corner. The
generator is static CMOS with clocked feedback, with no delay stage, no
capacitor and no keeper.

| Master edge (from the start of phi1) | Events |
|---|---|
| r0 (0) | phi1 and phi1e rise: Cs1 samples the chopped input, C2 and C3 charge into Ch2 |
| f0 (0.5 Tm) | phi1e falls (Cs1 top plate opens), latch rises and the comparator decides |
| r1 (1 Tm) | phi1 falls |
| f1 (1.5 Tm) | phi2 and phi2e rise, the DACs apply d, the input chopper toggles, latch falls |
| r2 (2 Tm) | none |
| f2 (2.5 Tm) | phi2e falls (Ch1 and C2's top plate open), DOUT takes y |
| r3 (3 Tm) | phi2 falls |
| f3 (3.5 Tm) | both OTA-side choppers toggle |

Gap 1 and the early-phase leads are 488 ns, gap 2 is 977 ns, and the chopper
edge lies 488 ns after phi2 falls and before phi1 rises. The half-period slots
follow the master clock's duty cycle, which the benches drive at 50 %.
rstn is sampled by the counter, so the clock must run while it is low, and it
should rise in the low half of a clock period, so that the first sample
period after it is whole. While rstn is low every phase is low.

## Blocks

| Cell | Function |
|---|---|
| clockgen | master-clock buffer, Johnson counter on both clock edges, phase decoding into phi1/phi2 with early phases, chopper states ci and c, comparator clock, DAC gating by phi2, DOUT latch, reset (156 MOS devices) |
| chopper_in | input chopper, CMOS switches (drawn) |
| sampler | Cs1, C2, C3 with their switches and the DAC, 10 pF decoupling on VREFP, VREFN and VCM |
| ota | folded-cascode OTA, PMOS input pair, gain-boosted NMOS cascodes, fold-node clamps (drawn) |
| cmfb | switched-capacitor common-mode feedback, output common mode 0.4 V (drawn) |
| chopper_ota | four-switch NMOS chopper, at the OTA input and output (drawn) |
| feedback | Ch1 and Ch2 with their phase switches, and a 120 fF common-mode hold capacitor on each output-side plate |
| comparator | StrongARM latch with a PMOS input pair, and a NAND set-reset latch that holds d through reset and is cleared by rstn (29 MOS devices) |
| bias | bias voltages mirrored from IBIAS |
| thessa | top level, wires the blocks (cells/thessa.spice) |

Every MIM plate carries its Metal5 bottom-plate capacitance to substrate as a
wiring estimate, because the kit's cap_cmim model leaves it out, and an
isolated capacitor pair holds its common mode on it.

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 0.1 V to 0.5 V, 0.3 V common mode |
| vrefp, vrefn, vcm | reference | 0.5 V, 0.1 V, 0.3 V |
| ibias | input | 5 µA into the pin |
| clk | input | 1.024 MHz master clock, four periods a sample period, both edges used, DVDD logic level |
| rstn | input | active low, sampled by the counter on the master clock; clears the counter, the chopper states, DOUT and the comparator's output latch |
| dout | output | baseband bitstream y, high for +1, taken as phi2e falls, so it changes once a sample period |
| d | output | comparator bit, for test |
| avdd, dvdd, vss | supply | 1.08 V to 1.32 V |

## Drawn core

ota, cmfb, chopper_ota and chopper_in are drawn by `layout/core.py`, a
klayout.db script that places the kit's PCells one at a time and writes
`build/gds/CELL.gds` (`make layout`). The OTA and the CMFB are drawn as their
p half only, and the n half is its mirror image with the p and n nets swapped,
so every coupling of a p net equals that of its n net. Nets shared by both
halves (supplies, bias, clocks, tail and cmc) cross the axis on their own
tracks. The CMFB is mirrored about its phi1b column. In the OTA the rows end
at the axis and the columns stand at the outer edges, so that matched devices
are placed close to the axis. The mirror turns each unit of xinp into a unit of
xinn, so the input pair is a common-centroid array of two rows that read
A B | A B and B A | B A across the axis (A for xinp, B for xinn), with a dummy
at each end of each half row, in wells tied to the tail. inp and inn, and foldp
and foldn, must then change places at the axis in the lower pair row. This
crossing is the only place where the two halves differ: the p net steps across
on metal2 and the n net bridges it on metal3. The choppers hold crossed pairs,
which no mirror image can split into halves, so their devices are mirrored
about the middle, every row's tracks are mirrored about the middle of the row
with a rail outermost, and every column crosses every track.
`python3 layout/couplings.py`, run after `signoff extract`, prints each extracted coupling beside its mirror and fails above
0.3 fF on the ports (inp, inn, outp, outn and the chopper ports) or above 10 %
on the OTA's internal nodes and the CMFB's plates. `signoff/core.toml` checks the four
cells (DRC, LVS, extraction) and holds the extracted OTA's gain. Every bench
of `signoff/thessa.toml` simulates these four cells as extracted, with the
other blocks as schematics, so a figure whose source reads "schematic" in the
table below includes the extracted core wherever its bench contains one of
these cells.

| Cell | Area (µm²) |
|---|---|
| ota | 7367 |
| cmfb | 3850 |
| chopper_ota | 285 |
| chopper_in | 572 |

The coupling check (`make couplings`, in `make check`) read the extraction of
the drawn core as CI builds it (2026-12-24, commit 129762d). Every one of the
123 mirrored couplings that carry a limit is within it, and 61 more couplings
are their own mirror. The worst difference for each limit:

| Cell | Limit | Worst difference | Share of the limit |
|---|---|---|---|
| ota | 10 % | 0.95 % | 9 % |
| ota | 0.3 fF | 0.083 fF | 28 % |
| cmfb | 0.3 fF | 0.000 fF | 0 % |
| cmfb | 10 % | 0.00 % | 0 % |
| chopper_ota | 0.3 fF | 0.024 fF | 8 % |
| chopper_in | 0.3 fF | 0.036 fF | 12 % |

Each coupling of 2 fF or more that carries a limit, beside its mirror (the
script prints every one):

| Cell | Coupling | fF | Mirror | fF | Difference (fF) | Limit | Met |
|---|---|---|---|---|---|---|---|
| ota | foldn-vss | 32.462 | foldp-vss | 32.369 | 0.093 | 10 % | yes |
| ota | foldp-tail | 18.424 | foldn-tail | 18.249 | 0.175 | 10 % | yes |
| ota | inp-tail | 12.569 | inn-tail | 12.488 | 0.081 | 0.3 fF | yes |
| ota | bdn-vss | 10.854 | bdp-vss | 10.854 | 0.000 | 10 % | yes |
| ota | bdn-gbn | 8.561 | bdp-gbp | 8.561 | 0.000 | 10 % | yes |
| ota | gbn-vss | 7.931 | gbp-vss | 7.931 | 0.000 | 10 % | yes |
| ota | avdd-loadn | 5.918 | avdd-loadp | 5.918 | 0.000 | 10 % | yes |
| ota | outn-vss | 5.530 | outp-vss | 5.530 | 0.000 | 0.3 fF | yes |
| ota | foldn-outp | 5.522 | foldp-outn | 5.522 | 0.000 | 10 %, 0.3 fF | yes |
| ota | foldn-gbn | 4.702 | foldp-gbp | 4.702 | 0.000 | 10 % | yes |
| ota | loadn-outp | 4.658 | loadp-outn | 4.658 | 0.000 | 10 %, 0.3 fF | yes |
| ota | btn-loadn | 4.657 | btp-loadp | 4.657 | 0.000 | 10 % | yes |
| ota | inn-vss | 4.575 | inp-vss | 4.492 | 0.083 | 0.3 fF | yes |
| ota | bdn-btn | 4.569 | bdp-btp | 4.569 | 0.000 | 10 % | yes |
| ota | avdd-btn | 4.201 | avdd-btp | 4.201 | 0.000 | 10 % | yes |
| ota | btn-gbn | 4.153 | btp-gbp | 4.153 | 0.000 | 10 % | yes |
| ota | btn-vbnc | 4.007 | btp-vbnc | 4.007 | 0.000 | 10 % | yes |
| ota | avdd-outn | 3.899 | avdd-outp | 3.899 | 0.000 | 0.3 fF | yes |
| ota | btn-vss | 3.762 | btp-vss | 3.762 | 0.000 | 10 % | yes |
| ota | loadn-tail | 3.456 | loadp-tail | 3.456 | 0.000 | 10 % | yes |
| ota | foldn-vbnc | 3.203 | foldp-vbnc | 3.203 | 0.000 | 10 % | yes |
| cmfb | outn-vss | 10.582 | outp-vss | 10.582 | 0.000 | 0.3 fF | yes |
| cmfb | bnh-vss | 10.391 | bph-vss | 10.391 | 0.000 | 10 % | yes |
| cmfb | bnh-bnl | 9.206 | bph-bpl | 9.206 | 0.000 | 10 % | yes |
| cmfb | bnl-vss | 8.735 | bpl-vss | 8.735 | 0.000 | 10 % | yes |
| cmfb | tnh-vss | 8.288 | tph-vss | 8.288 | 0.000 | 10 % | yes |
| cmfb | tnh-tnl | 5.711 | tph-tpl | 5.711 | 0.000 | 10 % | yes |
| cmfb | tnl-vss | 4.453 | tpl-vss | 4.453 | 0.000 | 10 % | yes |
| cmfb | bnl-vbcm | 2.999 | bpl-vbcm | 2.999 | 0.000 | 10 % | yes |
| cmfb | tnh-vrefp | 2.826 | tph-vrefp | 2.826 | 0.000 | 10 % | yes |
| cmfb | tnl-vcm | 2.765 | tpl-vcm | 2.765 | 0.000 | 10 % | yes |
| cmfb | outn-tnl | 2.656 | outp-tpl | 2.656 | 0.000 | 0.3 fF, 10 % | yes |
| cmfb | cmc-outn | 2.450 | cmc-outp | 2.450 | 0.000 | 0.3 fF | yes |
| cmfb | tnl-vrefp | 2.378 | tpl-vrefp | 2.378 | 0.000 | 10 % | yes |
| chopper_ota | ap-vss | 5.157 | an-vss | 5.133 | 0.024 | 0.3 fF | yes |
| chopper_ota | ap-bp | 4.751 | an-bn | 4.743 | 0.008 | 0.3 fF | yes |
| chopper_in | inp-outp | 9.136 | inn-outn | 9.120 | 0.016 | 0.3 fF | yes |
| chopper_in | avdd-inp | 5.592 | avdd-inn | 5.556 | 0.036 | 0.3 fF | yes |
| chopper_in | inp-vss | 4.642 | inn-vss | 4.632 | 0.011 | 0.3 fF | yes |
| chopper_in | cib-outp | 2.258 | cib-outn | 2.257 | 0.000 | 0.3 fF | yes |

Both devices of each matched pair of the OTA have their centroids at the same
height. Their horizontal distance, from the diffusion boxes in
`build/gds/placement.json`, is listed below.

| Devices | Centroid distance (µm) |
|---|---|
| xinp, xinn | 0 |
| xsbp, xsbn | 20.2 |
| xscp, xscn | 20.2 |
| xplp, xpln | 14.3 |
| xpcp, xpcn | 16.2 |
| xncp, xncn | 16.2 |

![drawn core](doc/core.png)

## Decimator layout

`bash flow/run.sh` takes rtl/sinc3.sv through the stock flow of
OpenROAD-flow-scripts for ihp-sg13g2 in build/flow, with the slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners repaired together. The
routed block is then timed at each corner in a session of its own, against
the kit's Liberty with the flow's extracted parasitics and a 5% derate, late
and early, on cells and nets. The flow's RC rules hold one set, so both
corners use the same parasitics. The script prints the worst setup and hold
slack, the violations in the detailed router's final DRC report, the derate
as the timer holds it, and the period of the clock that was timed. The
`flow` bench of signoff/thessa.toml runs it, and its rows stand in the
results table.

| Item | Value |
|---|---|
| Die | 215.52 × 216.72 µm |
| Core | 180.00 × 177.66 µm, 48 % filled by cells |
| Cells | 966, of which 118 flip-flops, 51 clock buffers and inverters and 66 repair buffers |
| Run time | 3 to 4 minutes on 2 cores, timing included |

The tracks of Metal1 to Metal5 are laid on the cells' grid
(flow/tracks.tcl), with the core's corner on it as well. On the platform's
own tracks, which miss that grid, pin access found 614 patterns for the 923
synthesized cells instead of 67, and the flow took 8.3 minutes (with the
platform's global-routing layer adjustment of 0.05 against 0.3 now).

![routed decimator](doc/sinc3_route.png)

The picture is reduced from the flow's own after a run, with
`magick build/flow/reports/ihp-sg13g2/sinc3/base/final_routing.webp.png -resize 480x480 -colors 64 doc/sinc3_route.png`.

## Results

The table below is written by `python3 -m thessa.results --run "CI, 2026-12-24"`
from `build/signoff/thessa/spec/values.csv` of the clean-clone CI run of
2026-12-24 at commit 129762d (`.ci/run`, SIGNOFF PASS for signoff/core.toml
and SIGNOFF PASS for signoff/thessa.toml). Every figure is the worst over the
row's corners. "schematic" marks a transistor bench with the other blocks as
schematics and the drawn core extracted, "model" the Python model with its
parameters from block runs of that kind at the same corner, "RTL" the
decimator's Icarus runs and "routed layout" the decimator after the
OpenROAD flow. The same run caught the five planted faults: sinc3_width
(49 wrong outputs), cs1_value (67.3 dB at fast, 67.3 to 68.8 dB over the
corners), cmfb_polarity (36 cycles at every corner), and spectrum_window and
halfband_rejection, each of which made its pytest file fail on the named
case.
Every row is met, the two stretch rows too. `signoff/pending` holds two of
the project's own rows, the CPU time a cycle and CI's wall time.

| Row | Limit | Figure | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| offset | ≤ 500 uV | 136.65 | fast sample 3 | schematic | met | CI, 2026-12-24 |
| sndr | ≥ 72 dB | 78.0156 | fast | model | met | CI, 2026-12-24 |
| noise | ≤ 25 uV | 14.0499 | fast temp=105 | schematic | met | CI, 2026-12-24 |
| ota_gain | ≥ 55 dB | 68.0537 | fast | schematic | met | CI, 2026-12-24 |
| ota_pm | ≥ 60 deg | 76.5492 | fast | schematic | met | CI, 2026-12-24 |
| supply | ≤ 120 uA | 43.6775 | tt | schematic | met | CI, 2026-12-24 |
| model_agreement | ≤ 0.1 %FS | 0.003955 | tt | model and schematic | met | CI, 2026-12-24 |
| sndr_stretch | ≥ 78 dB | 78.0156 | fast | model | met (stretch) | CI, 2026-12-24 |
| offset_stretch | ≤ 150 uV | 136.65 | fast sample 3 | schematic | met (stretch) | CI, 2026-12-24 |
| function_typical | ≤ 2000 uV | 36.227 | tt | schematic | met | CI, 2026-12-24 |
| function | ≤ 2000 uV | 606.868 | fast | schematic | met | CI, 2026-12-24 |
| cmfb_settle | ≤ 16 cycles | 7 | tt | schematic | met | CI, 2026-12-24 |
| cmfb_overshoot | ≤ 30 % | 0.00525056 | tt | schematic | met | CI, 2026-12-24 |
| decimator_bench | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-24 |
| decimator_outputs | ≥ 1000 outputs | 1312 | none, logic | RTL | met | CI, 2026-12-24 |
| decimator_reset | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-24 |
| decimator_reset_checks | ≥ 100 outputs | 128 | none, logic | RTL | met | CI, 2026-12-24 |
| flow_setup | ≥ 0 ns | 3121.96 | slow and fast | routed layout | met | CI, 2026-12-24 |
| flow_hold | ≥ 0 ns | 0.126 | slow and fast | routed layout | met | CI, 2026-12-24 |
| flow_route | ≤ 0 violations | 0 | slow and fast | routed layout | met | CI, 2026-12-24 |
| flow_derate | ≥ 5 % | 5 | slow and fast | routed layout | met | CI, 2026-12-24 |
| flow_period | ≤ 3906.25 ns | 3906.25 | slow and fast | routed layout | met | CI, 2026-12-24 |
| dout_match | ≤ 0 cycles | 0 | tt | schematic | met | CI, 2026-12-24 |
| chop_after_phi2 | ≥ 3 ns | 488.011 | slow | schematic | met | CI, 2026-12-24 |
| chop_before_phi1 | ≥ 3 ns | 488.356 | fast | schematic | met | CI, 2026-12-24 |
| plate_margin | ≥ 50 mV | 148.598 | slow | schematic | met | CI, 2026-12-24 |
| gain_boost_pm_p | ≥ 60 deg | 69.5948 | slow | schematic | met | CI, 2026-12-24 |
| gain_boost_overshoot_p | ≤ 10 % | 8.89653 | slow | schematic | met | CI, 2026-12-24 |
| gain_boost_pm_n | ≥ 60 deg | 69.6031 | slow | schematic | met | CI, 2026-12-24 |
| gain_boost_overshoot_n | ≤ 10 % | 8.89124 | slow | schematic | met | CI, 2026-12-24 |
| comparator_bits | ≤ 0 bits | 0 | tt | schematic | met | CI, 2026-12-24 |
| comparator_decide | ≤ 5 ns | 1.74 | slow | schematic | met | CI, 2026-12-24 |
| clockgen_logic | ≤ 0 cycles | 0 | tt | schematic | met | CI, 2026-12-24 |
| clockgen_power | ≤ 10 uW | 1.54996 | fast | schematic | met | CI, 2026-12-24 |
| decimator_other_ratio | ≤ 0 outputs | 0 | none, logic | RTL | met | CI, 2026-12-24 |

## Model

`thessa/model.py` steps the modulator one clock period at a time in the
circuit's own phase order: in phi1 int2 takes C2 and C3 through the OTA-side
choppers while Cs1 samples the chopped input, the comparator reads the OTA
output as phi1e falls, half a master period into phi1, and in phi2 Cs1 and
DAC1 charge Ch1 while C2 samples the OTA output and C3 the DAC level. Each
transfer settles for one master period, as phi1 and phi2e last. Both
choppers flip in gap 2, and the bit is y = c·d. Each block is one method of the same name. With ideal settings the
model is the ideal loop, whose NTF is exactly (1 - z^-1)^2 and whose SNDR at
-6 dBFS is 84.7 dB (tests/test_model.py).

The model takes every parameter from the netlist and from block runs at the
corner (`thessa/blocks.py`), so `model_sndr` simulates before it models. No
block run is made at +0.1 V, the level at which `model_agree` compares the
model with the whole modulator on transistors (tests/test_blocks.py holds
this). The clock generator leaves reset with c low, and the model starts in
the same chopper state.

| Parameter | Source | Use in the model |
|---|---|---|
| Cs1, C2, C3, Ch1, Ch2 | cap_cmim w and l in the simulated netlist, with the kit's cmim_core area, perimeter and temperature coefficients of the corner's cornerCAP section | charge transfers and kT/C |
| static transfer, unity-gain frequency, slew | OTA open loop with 2 pF on each output (benches/model_ota.sp): DC sweep, ac, a ±25 mV input step | output-dependent gain, settling and slew within each phase |
| input noise | .noise of the same circuit, least density from 100 kHz to the unity-gain frequency | OTA noise sampled at the end of each phase |
| int2 gain, leak and injection | 32 cycles of the analog path and the clock generator cell on transistors at 0 V input (benches/model_transfer.sp), with the comparator held in reset and its bits of a fixed sequence driven onto d 3 ns after each rise of latch, fitted over the last 16 phi1 transfers | int2, with the critical chopper's charge by edge direction |
| residual | the charge-balance estimate of the same run at 0 V, with the netlist's Ch1 over Cs1 and the reference as sampled in the run | an input-referred offset of int1 |
| reference | the sampled difference vrefp - vrefn of the same run | the DAC level |
| clock jitter | not simulated, 100 ps rms assumed | instant of the input sample |

The kT/C noise of Cs1 enters in both phases, that of C2 and C3 in int2. The
OTA's 1/f noise and offset stay in the OTA's frame and are chopped to fs/2.
The SNDR is taken by `thessa/spectrum.py` from 256 000 bits after 4096 lead
cycles, with a Hann window, the tone's bin and two on each side as signal,
and bins 3 to 1000 as noise and distortion. Bins 0 to 2 are left out because
the window spreads any DC level into them. The peak SNDR is the best of
-12 to -1 dBFS, and the decimated SNDR is that of the same record after the
sinc3 and half-band chain, over its last 2000 samples at 2 kS/s and over
the chain's band of 0 to 500 Hz (bins 3 to 500).

The figures below come from the model_sndr runs of the same CI run, each
with the block runs of its corner on the schematic with the extracted core.

| Figure | tt | slow | fast |
|---|---|---|---|
| SNDR at -6 dBFS (dB) | 79.44 | 80.30 | 78.02 |
| the same at 1 ns rms jitter, ten times the assumed (dB) | 79.33 | 79.96 | 78.06 |
| peak SNDR (dB) | 80.80 | 81.83 | 79.67 |
| decimated SNDR, 0 to 500 Hz (dB) | 83.56 | 85.26 | 82.00 |
| OTA static gain (dB) | 76.7 | 80.7 | 68.1 |
| unity-gain frequency, 2 pF (MHz) | 14.0 | 16.5 | 11.8 |
| slew, differential (V/µs) | 2.05 | 2.16 | 1.83 |
| input noise floor (nV/√Hz) | 18.7 | 15.0 | 24.7 |
| int2 gain / leak | 1.0007 / 1.0000 | 1.0002 / 1.0006 | 1.0003 / 0.9991 |
| residual at 0 V (µV) | -0.17 | 0.64 | -4.56 |
| sampled reference (V) | 0.400 | 0.400 | 0.400 |

model_agree at tt compared the model with the whole modulator on transistors
at +0.1 V over 192 cycles: the model's estimate was 99 996.4 µV and the
transistors' 99 980.5 µV, an error of 0.0040 % of full scale against the
0.1 % row. The residual at 0 V is much smaller than the one that the
earlier fit at +0.1 V read (-24.5 µV at tt), so the transistors' error at
+0.1 V (about -20 µV) is a gain and level effect that the model does not
carry. With the clock generator cell in the transfer run the fitted int2
leak is within 0.1 % of 1 at every corner, and at slow slightly above 1.
With mismatch, the transfer run's residual follows the whole modulator's
offset of the same seed closely (`make model-mismatch` at commit 2e6a0f3:
11.2, 7.2 and -40.3 µV at tt against 11.3, 7.3 and -40.2 µV in CI), because
its deck holds the same cells in the same order, so the kit draws the same
mismatch numbers.

The planted fault `tests/faults/cs1_value.patch` draws Cs1 at the size of C3.
In the CI run the model then read 67.3 dB at fast and 68.8 dB at best, each
under the 72 dB row.

`model_agree` runs the same block runs and model, then the whole modulator
at +0.1 V over 192 sample periods. The block runs are made at 0 V, so the
agreement is checked at a level that the model was not fitted at.

## Gain-boost loops

Each NMOS cascode of the OTA has its own gain-boost amplifier, which closes a
local loop from the fold node through the booster to the cascode gate. The
loop closes inside the cell, so no probe can break it without changing the
OTA. `benches/gain_boost.sp` drives each booster instead as the follower it
is: a source in series with the booster reference vbnc carries an ac signal
and a 2 mV step, and the fold nodes are read as v(xota.foldp) and
v(xota.foldn). The loop gain is H/(1 - H), where H is the response of the
fold node to vbnc, which holds while the booster's tail keeps the paths from
its two inputs equal. The OTA sits as int1 in phi2 (Ch1 = 10 pF,
Cs1 = 1.25 pF, 2 pF on each output), with the CMFB held in phi1 and 1 Gohm
DC paths that set the input bus at 0.3 V. The phase margin must be at least
60 degrees, the bound of the OTA's own loop, and the overshoot of the step
at most 10 %, which a two-pole loop reaches at about 59 degrees.

The figures below are from the gain_boost runs of the CI run of commit
129762d (schematic bias, extracted OTA and CMFB). With the mirrored core the
two boosters agree within 0.01 degree.

| Figure | tt | slow | fast |
|---|---|---|---|
| phase margin, p / n booster (deg) | 70.3 / 70.3 | 69.6 / 69.6 | 72.4 / 72.4 |
| overshoot of the 2 mV step, p / n (%) | 8.53 / 8.53 | 8.90 / 8.89 | 7.90 / 7.89 |
| loop crossover (MHz) | 16.5 | 18.8 | 13.3 |
| loop gain at 100 kHz (dB) | 23.8 | 25.0 | 21.8 |

A check by hand at tt, outside the project, broke the loop at the cascode
gates of a copy of the extracted OTA (Tian's method) and read 74.3 and
75.5 degrees against the bench's 73.0 and 76.3 on the layout of that time.
The follower estimate reads the loop gain about 3 dB high (crossover
10.7 MHz against 8.7 MHz) because the booster's tail is finite, but not the
phase margin.

## Whole-modulator runs

Every bench that runs the clock generator (tran_dc, offset, model_agree,
cmfb, clockgen and timing) uses method=gear and reltol=1e-4, because the
charge-balance estimate reads microvolts, and none carries rshunt, cshunt or
trtol. The bench clock (`benches/clock.inc`) has a corner at 45 % of each
1 ns edge, just below the clock buffer's threshold, so that ngspice restarts
its step there, and its waveform repeats from the middle of the low half.
Without that corner, one offset run at tt stopped on a 0.4 ns step across
the threshold (`doc/failures.rst`, Synchronous clock generator).

With the synchronous clock generator, the narrower feedback switches with
their common-mode hold capacitors, the 20 µs supply ramp and the mirrored
core, every long run of the clean-clone CI run of 2026-12-24 at commit
129762d finished: tran_dc at tt, slow and fast, offset with three mismatch
samples at each corner, model_agree at tt, and the cmfb, clockgen and
gain_boost benches at every corner. The offset by sample (whole modulator on
transistors, drawn core extracted), beside the transfer run's residual for
the same seed (`make model-mismatch` at commit 2e6a0f3, same netlist):

| Corner | sample 1 (µV) | sample 2 (µV) | sample 3 (µV) | transfer residual, samples 1 to 3 (µV) |
|---|---|---|---|---|
| tt | 11.3 | 7.3 | -40.2 | 11.2, 7.2, -40.3 |
| slow | 1.0 | 0.0 | -18.2 | 1.7, 0.5, -18.0 |
| fast | 53.9 | 64.8 | -136.7 | 51.3, 64.5, -140.9 |

![offset by sample](doc/offset.png)

The offset row is met at every corner, at most 136.7 µV against 500 µV, and
so is the 150 µV stretch row. The previous CI run (commit 5e52cd8, the same
circuits before the core was mirrored) read 24.3, 37.3 and 59.6 µV at tt,
29.5, 18.1 and 37.1 µV at slow, and -153.2, 76.2 and 158.4 µV at fast.

`make robust` (the offset bench with a second draw of mismatch, `--seed 2`,
three samples at each corner, outside CI) ran on 2026-12-24 on the offset
netlist of commit 861db1c, with the fixed feedback switches and before the
mirrored core. All nine runs finished, with offsets of -36.9, -7.9 and
-18.1 µV at tt, -36.9, -13.4 and -10.0 µV at slow, and 62.2, 96.3 and
-78.9 µV at fast, so every draw also met the 150 µV stretch row. It was not
run again on the mirrored core.

Before the feedback fix the same CI samples read -2.0, 94.7 and 234.4 µV at
tt, 23.1, 58.9 and 162.8 µV at slow, and -212.7, 78.4 and 858.8 µV at fast
(clean-clone CI run of 2026-12-23 at commit 38dd27d). The trace of fast
sample 3 (`doc/failures.rst`, Offset at fast) found the cause in the Ch1
and Ch2 switches: each opening switch left its channel charge on an isolated
plate pair that held its common mode on about 25 to 70 fF, so the plates
fell 170 to 220 mV, to 60 to 100 mV from ground, where an off switch at
105 C leaks nanoamperes. Ch1 and Ch2 both hang between the OTA-side
choppers, so the mismatch of those leaks entered as DC input offset. With
mismatch off in the feedback block alone that sample read 21.5 µV. The
switches are now 2 µm (Ch1) and 1 µm (Ch2) wide instead of 6 and 2, and a
120 fF capacitor from each output-side plate to ground holds the pair's
common mode, so the plates fall about 50 mV. plate_margin rose from 54.2 mV
to 150.7 mV (slow).

At +0.2 V tran_dc reads errors of 36.2 µV (tt), 26.8 µV (slow) and
606.9 µV (fast), with no DOUT error, the chopper edge 488 ns from both
phases and the plates at least 148.6 mV inside the rails at every corner
(CI run of commit 129762d). The fast figure, an estimate 0.30 % below the
input, changed little with the feedback fix (719.2 µV before) or the
mirrored core (630.1 µV before) and has not been traced; the function row
allows 2000 µV.

One offset run of the first CI run with the fix (commit 699ff54), slow
sample 3, stopped at 4.537 µs in the 10 µs supply ramp, where the clock
generator's nodes, lagging the supply at -40 C, snapped to their reset states
together. In 100 draws of the ramp at slow 3 stopped; with the 20 µs ramp
that the whole-modulator benches now use, 0 of 200 at slow and 0 of 80 at
tt and fast (`doc/failures.rst`, Supply ramp at slow).

## Crossings

`make crossings` runs the shortest bench of each block once at four
crossings of the specification's ranges (`benches/crossings.toml`). The
figures below are from its run of 2026-12-23 at commit 699ff54, outside CI,
on the schematic with the extracted core. Every run finished and every row
that these benches carry was met at every crossing.

| Crossing | ota_ac gain / PM | noise | cmfb | clockgen | timing (16 cycles) |
|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, typical passives (ss_cold) | 80.7 dB / 74.8° | 12.8 µV | 8 cycles, 3.3 mV off | 0 bit and logic errors, decide 1.70 ns, 0.82 µW | finishes, plates down to -0.2 mV |
| ff, 105 C, 1.08 V (ff_hot_low) | 67.9 dB / 73.7° | 13.9 µV | 0 cycles, 6.0 mV off | 0 bit and logic errors, decide 0.64 ns, 1.02 µW | finishes, plates 166 mV inside the rails |
| ff, 105 C, 1.32 V, wcs passives (ff_wcs) | 68.1 dB / 74.2° | 12.6 µV | 1 cycle, 5.7 mV off | 0 bit and logic errors, decide 0.44 ns, 1.77 µW | finishes, plates 163 mV inside the rails |
| ss, -40 C, 1.08 V, bcs passives (ss_bcs) | 80.7 dB / 74.4° | 13.5 µV | 8 cycles, 3.4 mV off | 0 bit and logic errors, decide 1.69 ns, 0.75 µW | finishes, plates down to -0.2 mV |

The timing bench takes its plate extremes from 20 µs, the first sample
period after the reset, so at the slow crossings they include the start-up,
where a plate touched -0.2 mV. plate_margin is judged on tran_dc's 192
measured cycles, where the least margin at slow was 150.7 mV (tran_dc at tt,
slow and fast by `signoff sim` at commit 699ff54).

## Offset budget

`make budget` runs the offset bench at tt with mismatch on one block at a time
and once with none. Each block's run simulates what CI simulates, the drawn
core as extracted, from copies of Magic's extraction and of the schematics in
which every kit device outside the block has mm_ok=0, and it reads each
sample's signed estimate. The kit draws a mismatch number only for a device
with mm_ok=1, so the block's devices take other draws than in the full run of
the same seed: each share is a draw of that block alone, and the shares are
not the CI samples split up. The figures below are from its run of
2026-12-24, whose offset netlist (cells, drawn core and benches) is that of
commits 7d633e1 and 129762d, with three samples a block (22 runs of 208 sample periods,
all finished).

| Block with mismatch | Offset by sample (µV) | RMS (µV) |
|---|---|---|
| none | -0.2 | 0.2 |
| input chopper | -0.2, -0.3, -0.2 | 0.2 |
| sampler | -0.2, -0.3, -0.2 | 0.3 |
| OTA, CMFB and bias | 0.0, 0.1, -0.1 | 0.1 |
| OTA-side choppers | -4.3, 5.9, -17.3 | 10.8 |
| feedback switches | -1.0, 61.8, -9.8 | 36.1 |
| comparator | -0.2, 0.0, 0.0 | 0.1 |
| clock generator | -0.2, -0.2, -0.2 | 0.2 |

With the mirrored core the systematic offset is -0.2 µV, and the OTA's own
mismatch, up to 1.6 mV at its input in the model's OTA runs, is chopped down
to 0.1 µV. The feedback
switches take the largest share, 36 µV rms and 61.8 µV in one draw, and the
OTA-side choppers the next, 10.8 µV rms. The next step toward 150 µV at
every corner is therefore in the Ch1 and Ch2 switches, whose channel charge
and leakage enter between the OTA-side choppers. The first run of the target
gave every figure, but signoff refused offsets of 0.3 µV as "not printed in
uV" against the 500 µV limit, so the offset and tran_dc benches now list
their microvolt figures as printed.

## Running

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), KLayout with its Python module, Magic and Netgen (for the drawn
core), Icarus Verilog and cocotb 2.1.0 (for the decimator's benches),
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`, for the decimator's flow), Python 3.11 with NumPy,
Matplotlib and pytest, GNU make, and `signoff`, the sign-off command installed on the build
machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | Does |
|---|---|
| `make` | draws the core, runs the whole modulator at tt (+0.2 V in) and prints its rows |
| `.ci/run` | installs pytest, NumPy, Matplotlib and cocotb, then `make check`: pytest, the layout, the coupling check, `signoff run` on signoff/core.toml and signoff/thessa.toml, and the pending list |
| `make layout` | writes the GDS of the drawn core to build/gds |
| `bash flow/run.sh` | routes the decimator in build/flow and prints its timing and DRC figures |
| `make robust` | the offset bench with a second draw of mismatch (`--seed 2`, three samples) at tt, slow and fast, outside CI |
| `make timing` | CPU time of the timing bench (ramp, reset and 16 sample periods) at tt and slow |
| `make budget` | offset at tt on the extracted core with mismatch on one block at a time, and once with none |
| `make couplings` | extracts the core and prints each coupling beside its mirror, failing on an unbalanced one |
| `make plots` | the datasheet's plots from the runs of the last `make check` (`RUNS=` another spec folder) |
| `make crossings` | the shortest bench of each block at the four crossings |
| `make decimator` | the decimator's cocotb bench and its reset test |
| `make model` | the model's SNDR with its block runs at tt, slow and fast |
| `make model-mismatch` | the same with three mismatch samples at each corner, for the OTA's own offset |

## Run time

`make timing` runs the supply ramp, the reset and 16 sample periods of the
whole modulator on one core. On 2026-12-24 at commit 14e3df6, with no other
run on the machine, it took 94.1 s of CPU at tt and 104.5 s at slow, which
is 5.9 s and 6.5 s a sample period with the 20 µs ramp and the reset charged
to the 16 periods, against a budget of 3 s at slow. (On 2026-12-23 at commit
eceda00, with the 10 µs ramp and eight other ngspice runs sharing the eight
cores, it took 7.1 s and 8.0 s.) The budget is missed and stands in
`signoff/pending`. The synchronous clock generator spends about 750 time
points a sample period, most of them in the few ns after each of the eight
master edges (`doc/failures.rst`).

The whole CI run (`.ci/run` in a clean clone, 8 cores, empty HOME) took
62.6 minutes of wall time on 2026-12-24 at commit 129762d (49.8 minutes in
the spec stage and 12.3 in the planted faults), over the 60 minutes
aimed at and within CI's 120. The previous CI run with these circuits
(commit 7d633e1, whose planted cmfb_polarity patch no longer applied to the
mirrored layout script) took 71.1 minutes, 56.7 of them in the spec stage,
and the last one before the mirrored core, at commit 5e52cd8, 50.2 minutes.
The thirteen whole-modulator runs now take 25 to 27 minutes each with eight
of them sharing the eight cores, against about 21 before, and they run in
two waves. The time stands in `signoff/pending`. The clean clones were made
in /tmp, where the project's ../shared folder is absent, so signoff reported
its lock comparison as not applicable there; `signoff lock` in the working
tree passed.

## Tests

`make test` runs the pytest cases of the charge-balance estimate, the raw-file
reader, the results table, the FFT SNDR, the model, its block-run fits and
the decimator's reference, one that the agreement deck reads in the files
it includes as signoff does, one that no block run is made at the agreement
level, and cases of the offset budget's copies and of the plots' offset
reader. No case is listed as a miss now. The earlier listed
miss, test_halfband_dc_gain_is_one of the second half-band, expected a DC
gain within 1e-4 of 1; a half-band with a centre tap of 0.5 has gains at DC
and at half its input rate that sum to 1, so its 1.000116 is the mirror of
its -78.7 dB at 2 kHz. As the review repairs asked (design review, W5), it
gave way to cases of each stage's ripple over the chain's band of 0 to
500 Hz, of its rejection of what folds onto that band, and of a sine through
both stages. Two planted faults check that the tests can fail:
spectrum_window takes the Hann window out of the SNDR, and
halfband_rejection moves the decimal point of the second stage's outer
coefficient; each must make its pytest file fail on the named case.

## Documents

`doc/datasheet.rst` is the datasheet: the design, its ports and timing, the
decimator, the model, the results with their sources, and the plots.
`doc/design_review.rst` holds the design review table with the test that
covers each case, and `doc/failures.rst` the design failures met so far,
with the attempts on the whole-modulator runs.
