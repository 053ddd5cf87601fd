Thessa datasheet
================

Thessa is a chopper-stabilized, second-order, single-bit delta-sigma modulator
for the fuel-gauge channel of a power-management chip. It is built on IHP
SG13G2 with the 1.2 V sg13_lv devices, samples at 256 kHz for a 1 kHz band
(OSR 128) and has a full scale of ±0.4 V differential. A coulomb counter
integrates its output for hours, so the residual input offset without trim is
its main figure.

Design
------

Both integrators are mirrored integrators that share one fully differential
folded-cascode OTA on interleaved phases. The input chopper moves the signal
to fs/2, and a chopper pair between the OTA terminals and the feedback bus
flips only the feedback capacitors Ch1 and Ch2. Each integrator is then a
resonator at fs/2 whose baseband state is held on its feedback capacitor,
while the OTA's offset and 1/f noise stay at DC in the OTA frame and average
out. The chopper at the OTA input is the critical one. It switches in the
gap after phi2, a master-clock period after Ch1 is isolated, so its error
charge waits on the bus and enters Ch2 when phi1 closes, where the loop shapes it to first
order. The structure follows the thesis "Chopper-Stabilized High-Pass
Delta-Sigma Modulators" (Zhao, 2011), sections 2.4 and 4.

.. list-table::
   :header-rows: 1

   * - Stage
     - Capacitors
     - Coefficient
   * - int1
     - Cs1 = 1.25 pF into Ch1 = 10 pF
     - a1 = 1/8
   * - int2
     - C2 = 1 pF and C3 = 0.125 pF into Ch2 = 2 pF
     - a2 = 1/2, a3 = 1/16

int2 takes the updated state of int1 and the bit of the same period, so
a3 = a1·a2 gives a noise transfer function of exactly (1 - z^-1)^2. The
chopper flip between the two transfers inverts int2's inputs, which is why
C2 and C3 are cross-connected.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
   * - clockgen
     - master-clock buffer, Johnson counter on both clock edges, phase
       decoding into phi1 and phi2 with early phases, chopper states ci and
       c, comparator clock, DAC gating by phi2, DOUT latch, reset (156 MOS
       devices)
   * - chopper_in
     - input chopper, CMOS switches (drawn)
   * - sampler
     - Cs1 with a 125 fF hold capacitor on each bottom plate, C2 in halves
       returned to VCM and VREFP, C3, their switches and the DAC, 10 pF
       decoupling on VREFP, VREFN and VCM
   * - ota
     - folded-cascode OTA, PMOS input pair, gain-boosted NMOS cascodes,
       fold-node clamps (drawn)
   * - cmfb
     - switched-capacitor common-mode feedback, output common mode 0.4 V
       (drawn)
   * - chopper_ota
     - four-switch NMOS chopper, at the OTA input and output (drawn)
   * - feedback
     - Ch1 and Ch2 with their phase switches (0.5 µm and 0.3 µm wide on the
       bus side), and a 120 fF common-mode hold capacitor on each
       output-side plate
   * - comparator
     - StrongARM latch with a PMOS input pair, and a NAND set-reset latch
       that holds d through reset and is cleared by rstn (29 MOS devices)
   * - bias
     - bias voltages mirrored from IBIAS
   * - thessa
     - top level, wires the blocks (cells/thessa.spice)

Every MIM plate carries its Metal5 bottom-plate capacitance to substrate as a
wiring estimate, because the kit's cap_cmim model leaves it out, and an
isolated capacitor pair holds its common mode on it.

Three details of the switched-capacitor network keep charge off int1 at the
fast corner and 105 C. Cs1's bottom plates are held by 125 fF to ground, so
the input switches' channel charge cannot drag both floating plates of Cs1
down in gap 1, where the top plate leaked its sample through its off switches
(design failures, Gain error at fast). Each side of C2 is two halves whose
bottom plates return to VCM and to VREFP, so C2 moves no common-mode charge
at the OTA's 0.4 V output level and both bus phases sit near 0.31 V. The
bus-side switches of Ch1 and Ch2 are small, because the mismatch of their gate
tunnelling current and channel charge enters int1 unchopped.

Operation
---------

CLK is a 1.024 MHz master clock (Tm = 976.6 ns), four periods a sample
period, and every edge of the phases, the choppers, the comparator clock and
the DAC gates follows one of its rising or falling edges by a few gate
delays. A Johnson counter of four flip-flops on the falling edges counts two
sample periods, the master latches of its stages give copies on the rising
edges, and each phase is the exclusive or of two counter outputs that toggle
on different edges, so no phase can glitch while rstn is high. The gaps and
leads below are therefore whole half periods of the master clock at every
corner. The generator is static CMOS with clocked feedback, with no delay
stage, no capacitor and no keeper.

.. list-table::
   :header-rows: 1

   * - Master edge
     - OTA serves
     - Events
   * - r0 (0)
     - int2, through both choppers
     - phi1 and phi1e rise: Cs1 samples the chopped input, C2 and C3 charge
       into Ch2
   * - f0 (488 ns)
     - int2
     - phi1e falls and opens Cs1's top plate, latch rises and the comparator
       decides (comparator_decide row)
   * - r1 (977 ns)
     - none
     - phi1 falls, both integrators hold (gap 1)
   * - f1 (1465 ns)
     - int1, through both choppers
     - phi2 and phi2e rise, Cs1 charges into Ch1 with its bottom plate on
       VREFP or VREFN by the bit, the DAC gates follow phi2 and d, the input
       chopper toggles, latch falls
   * - f2 (2441 ns)
     - int1
     - phi2e falls, Ch1 and the top plates of C2 and C3 open, DOUT takes y
   * - r3 (2930 ns)
     - none
     - phi2 falls (gap 2 begins)
   * - f3 (3418 ns)
     - none
     - both OTA-side choppers toggle, 488 ns after phi2 falls and 488 ns
       before phi1 rises

The edge r2 (1953 ns) starts nothing. Gap 1 and the early-phase leads are
488 ns, and gap 2 is 977 ns. The half-period slots follow the master clock's
duty cycle, which the benches drive at 50 %. The chopper state c is a counter
output, so it toggles once a sample period, and the input chopper state ci
leads it by half a sample period.

rstn clears DOUT, the comparator's output latch (d) and the counter's master
latches at once, and the counter's slave latches at the next falling clock
edge. From that edge, for as long as rstn stays low, every phase is low and c
and ci are in a known state. If rstn falls while the clock is high, phi2 (and
with it a DAC gate), phi2e and phi1e can stay high or go high until that edge,
for up to half a master period, and phi1e can overlap phi2 there. rstn does
not clear the integrators. The clock must therefore run while rstn is low, and
rstn should rise in the low half of a clock period, so that the first sample
period after it is whole.

The baseband bit of period n is y[n] = c[n]·d[n], where d[n] is the bit that
DAC1 applies in phi2 of that period. DOUT takes y as phi2e falls and holds it
for a sample period.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - inp, inn
     - input
     - 0.1 V to 0.5 V, common mode 0.3 V
   * - vrefp, vrefn, vcm
     - reference
     - 0.5 V, 0.1 V, 0.3 V
   * - ibias
     - input
     - 5 µA into the pin
   * - clk
     - input
     - 1.024 MHz master clock, both edges used, DVDD logic levels
   * - rstn
     - input
     - active low, clears DOUT, d and the counter's master latches at once,
       and the phases and chopper states are low from the next falling clock
       edge
   * - dout
     - output
     - baseband bitstream y, high for +1, taken as phi2e falls
   * - d
     - output
     - comparator bit, for test
   * - avdd, dvdd, vss
     - supply
     - 1.08 V to 1.32 V

Decimator
---------

rtl/sinc3.sv is a sinc3 decimator by 32, clocked with the modulator at
256 kHz. It takes the bit as 0 or 1, so its 16-bit registers hold the whole
range and its output is offset binary, from 0 (every bit 0) through 16384
(zero input) to 32768 (every bit 1). Two half-band stages after it bring the
rate to 2 kS/s. They are part of the model and are not built as logic.
The phase counter wraps at RATIO, and the decimator bench also runs the RTL
built with RATIO = 24 against the model (row decimator_other_ratio), so a
counter that wraps at a power of two would be seen.

The chain's passband is 0 to 500 Hz, narrower than the modulator's 1 kHz
band. The second half-band takes 4 kS/s to 2 kS/s, and a half-band's
response is symmetric about a quarter of its input rate, so it passes 0 to
500 Hz and stops 1500 to 2000 Hz, the band that folds onto 0 to 500 Hz at its
output; it cannot pass up to the output's Nyquist frequency of 1 kHz. The
SNDR rows of the specification are taken on the bitstream over 1 kHz; the
decimated SNDR of the model is taken over the chain's 500 Hz. The figures
below are computed from the coefficients by thessa/decimation.py (response
and sinc3_response, model), and tests/test_decimation.py holds each stage to
them with some room.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain over 0 to 500 Hz
     - Rejection of what folds onto 0 to 500 Hz
   * - sinc3 by 32
     - 0 to -0.17 dB (droop, not compensated)
     - at least 70.7 dB, within 500 Hz of each multiple of 8 kHz
   * - half-band 1
     - within 0.0003 dB
     - at least 92.0 dB, 3500 to 4000 Hz
   * - half-band 2
     - within 0.001 dB
     - at least 78.7 dB, 1500 to 2000 Hz

Half-band 2's coefficients sum to 1.000116. For a half-band with a centre
tap of 0.5, the gains at DC and at half the input rate sum to 1, so this is
its 0.001 dB ripple at DC, matched by -78.7 dB at 2 kHz, and not a gain
error.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Function
   * - clk
     - 1
     - modulator clock, 256 kHz
   * - rstn
     - 1
     - asynchronous reset, active low
   * - din
     - 1
     - bitstream, 1 for +1
   * - dout
     - 16
     - output word, offset binary, new every 32 clocks
   * - valid
     - 1
     - high for the clock in which dout is new

.. list-table::
   :header-rows: 1

   * - Stage
     - Rate
     - Coefficients
   * - sinc3 by 32
     - 256 kHz to 8 kS/s
     - (1 - z^-32)^3 / (1 - z^-1)^3
   * - half-band 1
     - 8 kS/s to 4 kS/s
     - 0.007117, -0.05231, 0.2952, 0.5
   * - half-band 2
     - 4 kS/s to 2 kS/s
     - 0.001122, -0.007114, 0.0262, -0.07795, 0.3078, 0.5

Model
-----

thessa/model.py steps the modulator one clock period at a time in the
circuit's own phase order, with one method a block, named after it
(chopper_in, sampler, dac, ota, feedback, chopper_ota, comparator). In phi1
int2 takes C2 and C3 through the OTA-side choppers while Cs1 samples the
chopped input, and the comparator reads the OTA output as phi1e falls, half a
master period into phi1. In phi2 Cs1 and DAC1 charge Ch1 while C2 samples the
OTA output and C3 the DAC level. Each transfer settles for one master period,
as phi1 and phi2e last. Both OTA-side choppers flip in gap 2, and the bit is
y = c·d. The clock generator leaves reset with c low, and the model starts in
the same chopper state. With ideal settings it is the ideal loop, whose NTF
is exactly (1 - z^-1)^2 and whose SNDR at -6 dBFS is 84.7 dB
(tests/test_model.py). The model_sndr bench simulates its blocks at each
corner (thessa/blocks.py) before it models, so every parameter comes from the
netlist or from a transistor run of that corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Use in the model
   * - Cs1, C2, C3, Ch1, Ch2
     - cap_cmim w and l in the simulated netlist, with the kit's cmim_core
       area, perimeter and temperature coefficients of the corner's
       cornerCAP section
     - charge transfers and kT/C
   * - static transfer, unity-gain frequency, slew
     - OTA open loop with 2 pF on each output (benches/model_ota.sp): DC
       sweep, ac and a ±25 mV step
     - output-dependent gain, settling and slew within each phase
   * - input noise
     - .noise of the same circuit, least density from 100 kHz to the
       unity-gain frequency
     - OTA noise sampled at the end of each phase
   * - int2 gain, leak and chopper injection
     - 32 cycles of the analog path and the clock generator cell on
       transistors at 0 V input (benches/model_transfer.sp), with the
       comparator held in reset and its bits of a fixed sequence driven onto
       d 3 ns after each rise of latch, fitted over the last 16 phi1 transfers
     - int2, with the critical chopper's charge by edge direction
   * - residual offset
     - charge-balance estimate of the same run at 0 V, with the netlist's Ch1
       over Cs1 and the reference as sampled in the run
     - an input-referred offset of int1
   * - reference
     - vrefp - vrefn as sampled in the same run
     - the DAC level
   * - clock jitter
     - not simulated, 100 ps rms assumed
     - instant of the input sample

The kT/C noise of Cs1 enters in both phases, that of C2 and C3 in int2. The
OTA's 1/f noise and offset stay in the OTA's frame and are chopped to fs/2.

The block runs are made at 0 V. No block run is made at +0.1 V, the level at
which model_agree compares the model with the whole modulator on transistors
(tests/test_blocks.py holds this), so the agreement is checked at a level
that the model was not fitted at. model_agree runs the same block runs and
model, then the whole modulator at +0.1 V over 192 sample periods.

The OTA block run finds the differential input that balances the OTA's
output, which is its own input offset. With signoff's fixed-seed mismatch
samples 1 to 3, the seeds of the offset row's samples, it gave the values
below (``make model-mismatch`` on 2026-12-24 at commit 2e6a0f3, schematic
bias with the extracted OTA and CMFB). The mirrored integrators chop this
offset to fs/2, so it enters Ch1 with the sign of c and averages out. Note
that the kit draws its mismatch numbers in the order of the devices in the
netlist, and the OTA's block run holds fewer cells ahead of the OTA than the
whole modulator does, so a sample's OTA here is another draw than the OTA of
the offset run of the same seed. The model's SNDR at -6 dBFS over these nine
samples lies between 77.80 dB (fast, sample 2) and 80.63 dB (slow,
sample 1).

.. list-table:: OTA input offset with mismatch, µV
   :header-rows: 1

   * - Corner
     - sample 1
     - sample 2
     - sample 3
   * - tt
     - 1052.2
     - 25.2
     - 1596.2
   * - slow
     - 1080.5
     - -83.9
     - 1592.1
   * - fast
     - 862.0
     - 222.8
     - 1634.6

The SNDR is taken by thessa/spectrum.py from 256 000 bits after 4096 lead
cycles under a Hann window, with the tone's bin and two on each side as
signal and bins 3 to 1000 as noise and distortion. Bins 0 to 2 are left out,
because the window spreads any DC level into them, and the offset has its own
row. The peak SNDR is the best of -12 to -1 dBFS. The decimated SNDR is that
of the same record after the sinc3 and half-band chain, over its last 2000
samples at 2 kS/s and over the chain's band of 0 to 500 Hz (bins 3 to 500).

Results
-------

Every figure below is the worst over the row's corners, from the clean-clone
CI run of 2026-12-24 at commit 129762d, and was written by
``python3 -m thessa.results --format rst`` from that run's values. Its
source is the schematic (transistor benches with the drawn core extracted
and the other blocks as schematics), the model (with its parameters from
such block runs at the same corner), the decimator's RTL in Icarus, or its
routed layout. Every row is met, the two stretch rows too. The DVDD power of
the clock generator at 1.024 MHz is the row clockgen_power (1.55 µW at
fast, 1.02 µW at tt, 0.89 µW at slow). The runs behind these rows, and the
runs made outside CI, are described in the Verification chapter.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Status
     - Run
   * - offset
     - ≤ 500 uV
     - 136.65
     - fast sample 3
     - schematic
     - met
     - CI, 2026-12-24
   * - sndr
     - ≥ 72 dB
     - 78.0156
     - fast
     - model
     - met
     - CI, 2026-12-24
   * - noise
     - ≤ 25 uV
     - 14.0499
     - fast temp=105
     - schematic
     - met
     - CI, 2026-12-24
   * - ota_gain
     - ≥ 55 dB
     - 68.0537
     - fast
     - schematic
     - met
     - CI, 2026-12-24
   * - ota_pm
     - ≥ 60 deg
     - 76.5492
     - fast
     - schematic
     - met
     - CI, 2026-12-24
   * - supply
     - ≤ 120 uA
     - 43.6775
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - model_agreement
     - ≤ 0.1 %FS
     - 0.003955
     - tt
     - model and schematic
     - met
     - CI, 2026-12-24
   * - sndr_stretch
     - ≥ 78 dB
     - 78.0156
     - fast
     - model
     - met (stretch)
     - CI, 2026-12-24
   * - offset_stretch
     - ≤ 150 uV
     - 136.65
     - fast sample 3
     - schematic
     - met (stretch)
     - CI, 2026-12-24
   * - function_typical
     - ≤ 2000 uV
     - 36.227
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - function
     - ≤ 2000 uV
     - 606.868
     - fast
     - schematic
     - met
     - CI, 2026-12-24
   * - cmfb_settle
     - ≤ 16 cycles
     - 7
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - cmfb_overshoot
     - ≤ 30 %
     - 0.00525056
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - decimator_bench
     - ≤ 0 outputs
     - 0
     - none, logic
     - RTL
     - met
     - CI, 2026-12-24
   * - decimator_outputs
     - ≥ 1000 outputs
     - 1312
     - none, logic
     - RTL
     - met
     - CI, 2026-12-24
   * - decimator_reset
     - ≤ 0 outputs
     - 0
     - none, logic
     - RTL
     - met
     - CI, 2026-12-24
   * - decimator_reset_checks
     - ≥ 100 outputs
     - 128
     - none, logic
     - RTL
     - met
     - CI, 2026-12-24
   * - flow_setup
     - ≥ 0 ns
     - 3121.96
     - slow and fast
     - routed layout
     - met
     - CI, 2026-12-24
   * - flow_hold
     - ≥ 0 ns
     - 0.126
     - slow and fast
     - routed layout
     - met
     - CI, 2026-12-24
   * - flow_route
     - ≤ 0 violations
     - 0
     - slow and fast
     - routed layout
     - met
     - CI, 2026-12-24
   * - flow_derate
     - ≥ 5 %
     - 5
     - slow and fast
     - routed layout
     - met
     - CI, 2026-12-24
   * - flow_period
     - ≤ 3906.25 ns
     - 3906.25
     - slow and fast
     - routed layout
     - met
     - CI, 2026-12-24
   * - dout_match
     - ≤ 0 cycles
     - 0
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - chop_after_phi2
     - ≥ 3 ns
     - 488.011
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - chop_before_phi1
     - ≥ 3 ns
     - 488.356
     - fast
     - schematic
     - met
     - CI, 2026-12-24
   * - plate_margin
     - ≥ 50 mV
     - 148.598
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - gain_boost_pm_p
     - ≥ 60 deg
     - 69.5948
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - gain_boost_overshoot_p
     - ≤ 10 %
     - 8.89653
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - gain_boost_pm_n
     - ≥ 60 deg
     - 69.6031
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - gain_boost_overshoot_n
     - ≤ 10 %
     - 8.89124
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - comparator_bits
     - ≤ 0 bits
     - 0
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - comparator_decide
     - ≤ 5 ns
     - 1.74
     - slow
     - schematic
     - met
     - CI, 2026-12-24
   * - clockgen_logic
     - ≤ 0 cycles
     - 0
     - tt
     - schematic
     - met
     - CI, 2026-12-24
   * - clockgen_power
     - ≤ 10 uW
     - 1.54996
     - fast
     - schematic
     - met
     - CI, 2026-12-24
   * - decimator_other_ratio
     - ≤ 0 outputs
     - 0
     - none, logic
     - RTL
     - met
     - CI, 2026-12-24

.. list-table:: Model figures of the same run, by corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - SNDR at -6 dBFS (dB)
     - 79.44
     - 80.30
     - 78.02
   * - the same at 1 ns rms clock jitter, ten times the assumed (dB)
     - 79.33
     - 79.96
     - 78.06
   * - peak SNDR, -12 to -1 dBFS (dB)
     - 80.80
     - 81.83
     - 79.67
   * - SNDR after the decimation chain, 0 to 500 Hz (dB)
     - 83.56
     - 85.26
     - 82.00
   * - OTA DC gain, 2 pF load (dB)
     - 76.7
     - 80.7
     - 68.1
   * - OTA unity-gain frequency, 2 pF load (MHz)
     - 14.0
     - 16.5
     - 11.8
   * - OTA slew, differential (V/µs)
     - 2.05
     - 2.16
     - 1.83
   * - OTA input noise floor (nV/√Hz)
     - 18.7
     - 15.0
     - 24.7
   * - int2 gain and leak a transfer
     - 1.0007, 1.0000
     - 1.0002, 1.0006
     - 1.0003, 0.9991
   * - residual at 0 V (µV)
     - -0.17
     - 0.64
     - -4.56
   * - sampled reference (V)
     - 0.400
     - 0.400
     - 0.400

These figures come from the model_sndr runs of the same CI run, each with the
block runs of its corner on the schematic with the extracted core.
model_agree at tt read 99 996.4 µV from the model and 99 980.5 µV from the
whole modulator on transistors at +0.1 V over 192 cycles, 0.0040 % of full
scale apart against the 0.1 % row. The residual at 0 V is much smaller than
the one that the earlier fit at +0.1 V read (-24.5 µV at tt), so the
transistors' error at +0.1 V (about -20 µV) is a gain and level effect that
the model does not carry. With the clock generator cell in the transfer run
the fitted int2 leak is within 0.1 % of 1 at every corner, and at slow
slightly above 1.

The planted fault that draws Cs1 at the size of C3 (0.124 pF read by the
model at tt) drops the model's SNDR to 67.3 dB at fast and at most 68.8 dB
at any corner in the same run, under the 72 dB row.

.. image:: spectrum.png

.. image:: sndr_level.png

.. image:: ota_ac.png

.. image:: offset.png

The four plots are made by ``make plots`` from the runs of the clean-clone
CI run of 2026-12-24 at commit 129762d: the model's output spectrum at fast,
its SNDR by input level at every corner, the OTA's open-loop gain and phase
with 2 pF on each output (schematic bias, extracted OTA and CMFB), and the
whole modulator's offset by mismatch sample (extracted core).

Gain-boost loops
----------------

Each NMOS cascode of the OTA has its own gain-boost amplifier, which closes a
local loop from the fold node through the booster to the cascode gate. The
loop closes inside the cell, so no probe can break it without changing the
OTA. benches/gain_boost.sp drives each booster instead as the follower it is.
A source in series with the booster reference vbnc carries an ac signal and a
2 mV step, and the fold nodes are read as v(xota.foldp) and v(xota.foldn).
The loop gain is H/(1 - H), with H the fold node's response to vbnc, which
holds while the booster's tail keeps the paths from its two inputs equal.
The OTA sits as int1 in phi2 (Ch1 = 10 pF, Cs1 = 1.25 pF, 2 pF on each
output), with the CMFB held in phi1 and 1 Gohm DC paths that set the input
bus at 0.3 V. The phase margin must be at least 60 degrees, the bound of the
OTA's own loop, and the overshoot of the step at most 10 %, which a two-pole
loop reaches at about 59 degrees.

The figures are from the gain_boost runs of the CI run of 2026-12-24 at
commit 129762d (schematic bias, extracted OTA and CMFB). With the mirrored
core the two boosters agree within 0.01 degree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - phase margin, p / n booster (deg)
     - 70.3 / 70.3
     - 69.6 / 69.6
     - 72.4 / 72.4
   * - overshoot of the 2 mV step, p / n (%)
     - 8.53 / 8.53
     - 8.90 / 8.89
     - 7.90 / 7.89
   * - loop crossover (MHz)
     - 16.5
     - 18.8
     - 13.3
   * - loop gain at 100 kHz (dB)
     - 23.8
     - 25.0
     - 21.8

A check by hand at tt, outside the project, broke the loop at the cascode
gates of a copy of the extracted OTA (Tian's method) and read 74.3 and
75.5 degrees against the bench's 73.0 and 76.3 on the layout of that time.
The follower estimate reads the loop gain about 3 dB high (crossover
10.7 MHz against 8.7 MHz) because the booster's tail is finite, but not the
phase margin.

Decimator implementation
------------------------

flow/run.sh takes rtl/sinc3.sv through the stock OpenROAD flow for
ihp-sg13g2 in build/flow, with the slow (1.08 V, 125 °C) and fast (1.32 V,
-40 °C) corners repaired together. The routed block is then timed at each
corner in a session of its own, against the kit's Liberty with the flow's
extracted parasitics and a 5% derate, late and early, on cells and nets. The
flow's RC rules hold one set, so both corners use the same parasitics. The
script prints the worst setup and hold slack, the violations in the detailed
router's final DRC report, the derate as the timer holds it, and the period
of the clock that was timed. The flow bench of signoff/thessa.toml runs it,
and its rows stand in the results table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 215.52 × 216.72 µm
   * - core
     - 180.00 × 177.66 µm, 48 % filled by cells
   * - cells
     - 966, of which 118 flip-flops, 51 clock buffers and inverters and 66
       repair buffers
   * - setup slack, worst of slow and fast
     - 3121.98 ns at slow
   * - hold slack, worst of slow and fast
     - 0.129 ns at fast
   * - detailed-routing violations
     - 0

The tracks of Metal1 to Metal5 are laid on the cells' grid
(flow/tracks.tcl), with the core's corner on it as well, because on the
platform's own tracks, which miss that grid, pin access found 614 patterns
for the 923 synthesized cells instead of 67.

.. image:: sinc3_route.png

The picture is reduced from the flow's own after a run, with
``magick build/flow/reports/ihp-sg13g2/sinc3/base/final_routing.webp.png -resize 480x480 -colors 64 doc/sinc3_route.png``.

Drawn core
----------

ota, cmfb, chopper_ota and chopper_in are drawn by layout/core.py with the
kit's PCells, a klayout.db script that places the PCells one at a time and
writes build/gds/CELL.gds (``make layout``). The OTA and the CMFB are each
drawn as one half and its mirror image with the p and n nets swapped, so
every coupling of a p net equals that of its n net. Nets shared by both
halves (supplies, bias, clocks, tail and cmc) cross the axis on their own
tracks. The CMFB is mirrored about its phi1b column. In the OTA the rows end
at the axis and the columns stand at the outer edges, so that matched devices
are placed close to the axis.

The OTA's input pair is a common-centroid array of two rows, with xinp
(magenta in the plot) and xinn (cyan) in both halves. The mirror turns each
unit of xinp into a unit of xinn, so the rows read A B | A B and B A | B A
across the axis (A for xinp, B for xinn), with a dummy at each end of each
half row, in wells tied to the tail. inp and inn, and foldp and foldn, cross
once, at the axis in the lower pair row. This crossing is the only place
where the two halves differ. The p net steps across on metal2 and the n net
bridges it on metal3.

The choppers hold crossed pairs, which no mirror image can split into halves.
They are mirrored about their middle, every row's tracks are mirrored about
the middle of the row with a rail outermost, and every column crosses every
track.

signoff/core.toml checks the four cells (DRC, LVS and extraction) and holds
the extracted OTA's gain. Every bench of signoff/thessa.toml simulates these
four cells as extracted, with the other blocks as schematics, so a figure
whose source reads "schematic" includes the extracted core wherever its bench
contains one of these cells. The extracted couplings are checked against
their mirrors (Verification, Couplings).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
   * - ota
     - 7367
   * - cmfb
     - 3850
   * - chopper_ota
     - 285
   * - chopper_in
     - 572

Both devices of each matched pair of the OTA have their centroids at the same
height. Their horizontal distance, from the diffusion boxes in
build/gds/placement.json, is listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Centroid distance (µm)
   * - xinp, xinn
     - 0
   * - xsbp, xsbn
     - 20.2
   * - xscp, xscn
     - 20.2
   * - xplp, xpln
     - 14.3
   * - xpcp, xpcn
     - 16.2
   * - xncp, xncn
     - 16.2

.. image:: core.png
