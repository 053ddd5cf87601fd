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

Operation
---------

CLK is a 1.024 MHz master clock, four periods a sample period, and every
edge of the phases, the choppers, the comparator clock and the DAC gates
follows one of its rising or falling edges by a few gate delays. A Johnson
counter of four flip-flops on the falling edges counts two sample periods,
the master latches of its stages give copies on the rising edges, and each
phase is the exclusive or of two counter outputs that toggle on different
edges, so no phase can glitch. The gaps and leads below are therefore whole
half periods of the master clock at every corner.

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

The edge r2 (1953 ns) starts nothing. The chopper state c is a counter
output, so it toggles once a sample period, and the input chopper state ci
leads it by half a sample period. rstn is sampled by the counter and clears
it, the chopper states, DOUT and the comparator's output latch, so c starts in
a known state and every phase is low while rstn is low. The baseband bit of
period n is y[n] = c[n]·d[n], where d[n] is the bit that DAC1 applies in phi2
of that period. DOUT takes y as phi2e falls and holds it for a sample period.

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
     - active low, sampled on the master clock, clears the counter, the
       chopper states, DOUT and the comparator's output latch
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
circuit's own phase order, with one method a block (chopper_in, sampler, dac,
ota, feedback, chopper_ota, comparator). With ideal settings it is the ideal
loop, whose NTF is exactly (1 - z^-1)^2 and whose SNDR at -6 dBFS is 84.7 dB.
The model_sndr bench simulates its blocks at each corner before it models,
so every parameter comes from the netlist or from a transistor run of that
corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - Cs1, C2, C3, Ch1, Ch2
     - cap_cmim sizes in the simulated netlist, with the kit's cmim
       parameters of the corner
   * - static transfer, unity-gain frequency, slew
     - OTA open loop with 2 pF on each output: DC sweep, ac and a ±25 mV step
   * - input noise
     - .noise of the same circuit
   * - int2 gain, leak and chopper injection
     - 32 cycles of the analog path and the clock generator cell on
       transistors at 0 V input, with the comparator's bits of a fixed
       sequence driven onto d, fitted over the last 16 phi1 transfers
   * - residual offset
     - charge-balance estimate of the same run, with the netlist's Ch1 over
       Cs1 and the reference as sampled in the run
   * - reference
     - vrefp - vrefn as sampled in the same run
   * - clock jitter
     - not simulated, 100 ps rms assumed

No block run is made at +0.1 V, the level at which model_agree compares the
model with the whole modulator on transistors.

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

The SNDR is taken from 256 000 bits under a Hann window, with the tone's bin
and two on each side as signal and bins 3 to 1000 as noise and distortion.
Bins 0 to 2 are left out, because the window spreads any DC level into them,
and the offset has its own row.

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
fast, 1.02 µW at tt, 0.89 µW at slow).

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
   * - int2 gain and leak a transfer
     - 1.0007, 1.0000
     - 1.0002, 1.0006
     - 1.0003, 0.9991
   * - residual at 0 V (µV)
     - -0.17
     - 0.64
     - -4.56

These figures come from the model_sndr runs of the same CI run. model_agree
at tt read 99 996.4 µV from the model and 99 980.5 µV from the whole
modulator on transistors at +0.1 V over 192 cycles, 0.0040 % of full scale
apart.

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

Each NMOS cascode's gain-boost amplifier closes a loop inside the OTA, so
benches/gain_boost.sp drives each booster as a follower from its reference
vbnc and reads the fold node. The loop gain is H/(1 - H), with H the fold
node's response to vbnc, and a 2 mV step on vbnc gives the step response.
The OTA sits as int1 in phi2 with Ch1, Cs1 and 2 pF on each output. The
figures are from the CI run of 2026-12-24 at commit 129762d (schematic bias,
extracted OTA and CMFB); the bounds are 60 degrees and 10 %.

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

Whole-modulator runs
--------------------

Every bench that runs the clock generator uses method=gear and reltol=1e-4,
and the bench clock has a corner at 45 % of each 1 ns edge, so that ngspice
restarts its step just below the clock buffer's threshold. The
whole-modulator benches ramp the supplies over 20 µs. Every long run of the
clean-clone CI run of 2026-12-24 at commit 129762d finished (whole
modulator on transistors, drawn core extracted). Beside each offset stands
the residual of the model's transfer run for the same seed (``make
model-mismatch`` at commit 2e6a0f3, the same netlist), whose deck holds the
same cells in the same order and so takes the same mismatch draws, and the
OTA's own input offset from its block run of that seed, which holds fewer
cells and so is another draw of the OTA.

.. list-table:: Offset by mismatch sample, µV
   :header-rows: 1

   * - Corner
     - Sample
     - Whole modulator (CI)
     - Transfer run residual
     - OTA input offset
   * - tt
     - 1, 2, 3
     - 11.3, 7.3, -40.2
     - 11.2, 7.2, -40.3
     - 1052.2, 25.2, 1596.2
   * - slow
     - 1, 2, 3
     - 1.0, 0.0, -18.2
     - 1.7, 0.5, -18.0
     - 1080.5, -83.9, 1592.1
   * - fast
     - 1, 2, 3
     - 53.9, 64.8, -136.7
     - 51.3, 64.5, -140.9
     - 862.0, 222.8, 1634.6

.. list-table:: tran_dc at +0.2 V
   :header-rows: 1

   * - Corner
     - Error
     - AVDD current
     - Least plate margin
   * - tt
     - 36.2 µV
     - 43.7 µA
     - 157.0 mV
   * - slow
     - 26.8 µV
     - 39.4 µA
     - 148.6 mV
   * - fast
     - 606.9 µV
     - 47.2 µA
     - 178.9 mV

The offset is met at every corner, at most 136.7 µV against 500 µV, and so
is the 150 µV stretch row. The OTA's offset of up to 1.6 mV is chopped away.
``make robust`` (a second draw of mismatch, outside CI) ran on 2026-12-24 on
the offset netlist of commit 861db1c, with the fixed feedback switches and
before the mirrored core, and finished all nine runs: -36.9, -7.9 and
-18.1 µV at tt, -36.9, -13.4 and -10.0 µV at slow, and 62.2, 96.3 and
-78.9 µV at fast. It was not run again on the mirrored core.

Before the fix of the feedback switches the same samples read up to
858.8 µV at fast (CI run of 2026-12-23 at commit 38dd27d). The isolated Ch1
and Ch2 plates fell 170 to 220 mV when their switches opened, to 60 to
100 mV from ground, where the off switches leak nanoamperes at 105 C, and
the mismatch of those leaks entered between the OTA-side choppers as DC
offset. Narrower switches (2 µm for Ch1, 1 µm for Ch2) and a 120 fF
capacitor from each output-side plate to ground keep the drop near 50 mV.

Offset budget
-------------

``make budget`` runs the offset bench at tt on the extracted core with
mismatch on one block at a time and once with none (run of 2026-12-24, the
offset netlist of commits 7d633e1 and 129762d, three samples a block, schematic with the
extracted core). The kit draws mismatch numbers only for devices with
mm_ok=1, so a block's devices take other draws than in the full run of the
same seed, and the shares are draws of each block alone.

.. list-table:: Offset with mismatch on one block, µV
   :header-rows: 1

   * - Block with mismatch
     - by sample
     - RMS
   * - none
     - -0.2
     - 0.2
   * - input chopper
     - -0.2, -0.3, -0.2
     - 0.2
   * - sampler
     - -0.2, -0.3, -0.2
     - 0.3
   * - OTA, CMFB and bias
     - 0.0, 0.1, -0.1
     - 0.1
   * - OTA-side choppers
     - -4.3, 5.9, -17.3
     - 10.8
   * - feedback switches
     - -1.0, 61.8, -9.8
     - 36.1
   * - comparator
     - -0.2, 0.0, 0.0
     - 0.1
   * - clock generator
     - -0.2, -0.2, -0.2
     - 0.2

The feedback switches take the largest share and the OTA-side choppers the
next, so the next step toward 150 µV lies in the Ch1 and Ch2 switches.

Decimator implementation
------------------------

flow/run.sh takes rtl/sinc3.sv through the stock OpenROAD flow for
ihp-sg13g2, with the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners
repaired together, and times the routed block at each corner with a 5%
derate on cells and nets. Both corners use the flow's one set of extracted
parasitics.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 215.52 × 216.72 µm
   * - cells
     - 966, of which 118 flip-flops
   * - setup slack, worst of slow and fast
     - 3121.98 ns at slow
   * - hold slack, worst of slow and fast
     - 0.129 ns at fast
   * - detailed-routing violations
     - 0

.. image:: sinc3_route.png

Crossings
---------

``make crossings`` ran the shortest bench of each block once at four
crossings of the specification's ranges, on 2026-12-23 at commit 699ff54,
outside CI, on the schematic with the extracted core. Every run finished and
every row that these benches carry was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_ac gain, PM
     - noise
     - cmfb
     - clockgen
     - timing, 16 cycles
   * - ss, -40 C, 1.08 V, typical passives
     - 80.7 dB, 74.8°
     - 12.8 µV
     - 8 cycles, 3.3 mV off
     - 0 bit and logic errors, decides in 1.70 ns, 0.82 µW
     - finishes, plates down to -0.2 mV
   * - ff, 105 C, 1.08 V
     - 67.9 dB, 73.7°
     - 13.9 µV
     - 0 cycles, 6.0 mV off
     - 0 bit and logic errors, decides in 0.64 ns, 1.02 µW
     - finishes, plates 166 mV inside the rails
   * - ff, 105 C, 1.32 V, wcs passives
     - 68.1 dB, 74.2°
     - 12.6 µV
     - 1 cycle, 5.7 mV off
     - 0 bit and logic errors, decides in 0.44 ns, 1.77 µW
     - finishes, plates 163 mV inside the rails
   * - ss, -40 C, 1.08 V, bcs passives
     - 80.7 dB, 74.4°
     - 13.5 µV
     - 8 cycles, 3.4 mV off
     - 0 bit and logic errors, decides in 1.69 ns, 0.75 µW
     - finishes, plates down to -0.2 mV

The timing bench takes its plate extremes from 20 µs, the first sample
period after the reset, so at the slow crossings they include the start-up,
where a plate touched -0.2 mV. The plate_margin row is judged on tran_dc's
192 measured cycles.

Drawn core
----------

ota, cmfb, chopper_ota and chopper_in are drawn by layout/core.py with the
kit's PCells. The OTA and the CMFB are each drawn as one half and its mirror
image with the p and n nets swapped. The OTA's input pair is a common-centroid
array of two rows, with xinp (magenta in the plot) and xinn (cyan) in both
halves, and inp and inn cross once at the axis. The choppers are mirrored
about their middle, with mirrored track orders.
signoff/core.toml checks DRC, LVS and the extracted OTA's gain.

.. image:: core.png
