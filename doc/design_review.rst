Design review
=============

The plan was reviewed before any circuit was designed. Each row below is a
failing case that a review showed, with the fix in the built design and the
test or run of this project that covers it. The rows R1 to R9 came from reading
and arithmetic. A second review of the plan added the cases D1 and D2, and a
review of the first cut, which read its netlists and reran its decks, added
V1 to V3. A review after three landings, which also read ngspice's source,
added W1 to W6. A review after six landings, which ran the project at
commit 50516f3 from a clean clone and ran copies of tran_dc at other
corners, added W7 to W10, and the review of the gain mode and the isolated
plates that came with it added X2. Its other cases, X1 and X3 to X5, concern
the programmable gain, which is not built yet. A run of the clock generator
alone with rstn pulled low while the clock ran added Y1.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the choppers around the OTA and Ch1 and Ch2 across it, the two
       modulations cancel and the OTA offset reaches Ch1 as Cs1·Vos every
       cycle, so the offset row fails for a few percent of mismatch samples.
     - critical
     - Mirrored integrators: chopper_ota sits between the OTA terminals and
       the feedback bus (cells/thessa.spice), so only Ch1 and Ch2 are chopped.
     - offset bench, three mismatch samples at each corner (rows offset and
       offset_stretch). The offset runs finish: the clean-clone CI run of
       commit 129762d read 11.3, 7.3 and -40.2 µV at tt, 1.0, 0.0 and
       -18.2 µV at slow, and 53.9, 64.8 and -136.7 µV at fast (whole
       modulator with mismatch, drawn core extracted; README). The OTA's
       own input offset from the model's OTA block runs of the same seed
       numbers, up to 1.6 mV, stands beside them in the datasheet.
   * - R2
     - A critical chopper flipping just after phi1 rises splits the charge of
       C2 and C3 between both signs, so int2 leaks and the loop loses 16 to
       20 dB or rails.
     - critical
     - Both chopper_ota instances are driven by c, an output of the clock
       generator's counter that toggles on the master clock's falling edge
       f3, half a master period (488 ns) after phi2 falls and as long before
       phi1 rises, in the middle of gap 2 (cells/clockgen.spice).
     - tran_dc prints chop_after_phi2_ns and chop_before_phi1_ns at every
       corner, and the project rows chop_after_phi2 and chop_before_phi1
       hold them to at least 3 ns (488.0 and 488.4 ns at worst in the CI run
       of commit 129762d). model_sndr fits int2's gain, leak and chopper
       charge from a transistor run of the analog path driven by the clock
       generator cell, and models with them.
   * - R3
     - Demodulating w1 by c, or shifting y against w1 by one cycle, errs by
       2 to 8 mV, yet gives no error at inputs whose bit patterns repeat.
     - major
     - w1 is the plain plate difference, y[n] = c[n]·d[n] with the bit DAC1
       applied (thessa/balance.py), and rstn clears the clock generator's
       counter and chopper states, so c starts in a known state.
     - tests/test_balance.py: 150 µV injected offset, c starting in either
       state, a one-cycle shift and a flipped w1 term, which must fail.
   * - R4
     - With C2 and C3 wired as in a low-pass loop, the chopper flip between
       phi2 and phi1 inverts int2's input and the loop rails in 3 cycles.
       An input chopper lagging c inverts the input.
     - major
     - C2 and C3 return their charge to the same side of the OTA input after
       the flip (cells/sampler.spice), and the input chopper's state ci
       toggles on f1, as phi2 rises.
     - tran_dc at +0.2 V, sign and size of the estimate: rows
       function_typical (tt) and function (every corner).
   * - R5
     - a3 = 2·a1·a2 belongs to another phase order and costs 1.7 dB.
     - minor
     - C3 = 0.125 pF, so a3 = a1·a2 = 1/16 (cells/sampler.spice).
     - tests/test_model.py: an impulse through the model's loop gives
       (1 - z^-1)^2, and the ideal loop reaches 84 to 85.5 dB at -6 dBFS.
   * - R6
     - A clock generator built from delay cells makes a whole-modulator run
       last 40 minutes or more, past every time-out.
     - critical
     - A synchronous clock generator (W1) with no delay stage: a Johnson
       counter on both edges of a 1.024 MHz master clock, eight edges a
       sample period, exclusive-or phase decoding and DAC gating by phi2,
       156 MOS devices. A 4.096 MHz master clock was measured to multiply
       the CPU time of a run.
     - `make timing` (16 sample periods at tt and slow: 5.9 and 6.5 s of
       CPU a cycle against 3 s) and CI's wall time (62.6 minutes at commit
       129762d), both in the README. Both misses stand in signoff/pending
       (cpu_per_cycle, ci_wall_time).
   * - R7
     - Under a Hann window a DC level spreads into bins 0 to 2 and, counted
       as noise, costs 23 dB of SNDR.
     - major
     - The FFT SNDR leaves bins 0 to 2 out.
     - thessa/spectrum.py leaves bins 0 to 2 out. tests/test_spectrum.py:
       a tone with a 0.3 V DC level gives the SNDR of the tone alone.
   * - R8
     - With ±1 bits a 16-bit sinc3 output wraps on 94 consecutive ones, so
       the largest charge reads as the largest discharge.
     - major
     - The decimator takes 0/1 bits, with 16-bit registers and an
       offset-binary output (rtl/sinc3.sv).
     - decimator bench (tb/decimator.py), whose stream holds stretches of 96
       to 1000 ones and zeros, and the planted fault sinc3_width, a last comb
       of 15 bits that wraps only the full-scale output.
   * - R9
     - The OTA's noise share, recomputed with its excess factor, is 8.6 to
       9.7 µV, so the 78 dB stretch row would fail.
     - minor
     - Cs1 = 1.25 pF, Ch1 = 10 pF, OTA share held to 7 µV.
     - noise bench (inband_uv, row noise), and model_sndr with the OTA's
       noise from .noise, held by the row sndr_stretch.
   * - D1
     - Read as +1 when high, y = c·d is +1 where c equals d. An XOR output
       is then low in the +1 cycles, so DOUT ships inverted and no bench
       reads it.
     - major
     - DOUT carries y = XNOR(c, d). Its latch is open from the fall of phi2e
       to the fall of phi2 (master edges f2 to r3), after d has settled and
       before c toggles on f3, so it takes y of its own cycle and holds it
       until the next; read in phi2, cycle n + 1 carries y[n]. tran_dc saves
       DOUT and the post counts the cycles where it differs from y of the
       cycle before.
     - Project row dout_match on tran_dc.dout_errors, and
       tests/test_post.py with one wrong DOUT bit.
   * - D2
     - Offset, noise, OTA gain and phase margin must hold on the extracted
       core, yet their benches load only the schematic, so an asymmetric
       coupling of 1 fF in a drawn chopper (about 1 mV) would pass.
     - major
     - Every bench of signoff/thessa.toml simulates ota, cmfb, chopper_ota
       and chopper_in as extracted from their drawn layout, built earlier in
       the same CI run, and fails when one is missing, with mismatch kept on.
     - signoff/thessa.toml gives ota, cmfb, chopper_ota and chopper_in their
       layout in build/gds, which `make layout` writes before `signoff run`.
       Every bench then simulates their extracted netlists, and a missing
       GDS leaves the rows unmeasured, so the run fails. Mismatch samples
       stay on in the offset bench.
   * - V1
     - The whole-modulator transient stopped with "timestep too small" at a
       clock edge. Nodes inside series stacks and delay feet floated with
       both devices off on junction capacitance alone, and the benches hid
       it behind tightened tolerances that cost 6.5 to 7.3 s of CPU a cycle.
     - critical
     - The clock generator with the delay feet gave way to the synchronous
       one of W1, static CMOS with clocked feedback and reset on every latch
       loop. The comparator's stack nodes keep their tie-offs to a rail, and
       the OTA fold nodes are clamped. ngspice restarts an OSDI device from a
       diverged Newton iterate (doc/failures.rst), so the whole-modulator
       benches use method=gear and reltol=1e-4, as the review after three
       landings accepted, and none carries rshunt, cshunt or trtol.
     - Every long run of the clean-clone CI run of commit 129762d finished
       (tran_dc at three corners, offset with three samples at each, and
       model_agree), and `make robust` (offset with a second draw at three
       corners, outside CI) finished all nine runs on the offset netlist of
       commit 861db1c. `make timing` gives the CPU time a cycle (R6).
   * - V2
     - rshunt = 1 GΩ on every node leaked Ch1, and the comparator carried a
       deliberate 0.5 % skew to dodge a simulator metastability.
     - major
     - Both removed. A start-up that needs an asymmetry gets it from the
       bench.
     - The benches and cells carry neither. function and offset rows.
   * - V3
     - Isolated Ch1 and Ch2 plates took their common mode from switch
       injection on a few fF, and at slow Ch2's inner plates reached
       -49 mV, which forward-biases the switch junctions.
     - minor
     - The bottom-plate capacitance to substrate, which the kit's cap_cmim
       leaves out, is carried as a wiring estimate on every MIM plate. The
       Ch1 and Ch2 switches are 2 µm and 1 µm wide, and a 120 fF capacitor
       on each output-side plate holds the pair's common mode
       (cells/feedback.spice).
     - tran_dc prints the lowest and highest plate voltage, and the project
       row plate_margin holds both 50 mV inside the rails at every corner
       (148.6 mV at worst in the CI run of commit 129762d).
   * - W1
     - With method=gear and reltol=1e-4, only 5 of 12 long runs (tran_dc and
       offset at three corners) finished, while the analog path on clean
       phases from sources finished all 9 of its runs. The current-starved
       ramps, restoring stages, keepers and completion-gated DAC of the
       clock generator put slow edges through small gates at instants that
       no breakpoint marks, and ngspice cannot recover the kit's OSDI devices
       from one diverged Newton step.
     - critical
     - A synchronous clock generator on a 1.024 MHz master clock, both edges
       used: a Johnson counter of four flip-flops, the rising-edge copies from
       their master latches, exclusive-or phase decoding and DAC gating by
       phi2. Static CMOS with clocked feedback, no delay stage, capacitor or
       keeper. Long benches use method=gear and reltol=1e-4 (doc/failures.rst,
       Synchronous clock generator).
     - tran_dc and offset at tt, slow and fast in CI, model_agree at tt, and
       `make robust` (offset with a second draw at three corners, outside
       CI). All of them finished in the CI run of commit 129762d and the
       robust run on commit 861db1c (README).
   * - W2
     - At steps longer than the latch's regeneration time the backward
       formula damps or flips the growing difference, so a slow comparator
       decision is wrong or resolves later inside one long step. The old
       three-stage comparator took 7 to 12 ns.
     - major
     - A StrongARM latch with a PMOS input pair and a NAND set-reset latch,
       clocked on f0, a master period before phi2 applies its bit, deciding
       in about 2 ns at slow (cells/comparator.spice).
     - The clockgen bench, 64 sample periods at tt, slow and fast, with
       ±100 µV, ±1 mV and ±0.2 V inputs: rows comparator_bits (0 wrong bits)
       and comparator_decide (at most 5 ns; 1.74 ns at slow in the CI run of
       commit 129762d).
   * - W3
     - The model's residual offset was the estimate of a transfer run at
       +0.1 V less 0.1 V, and model_agree compared the model with the
       transistors at +0.1 V, so the agreement partly read back its own fit.
       The estimate took VREF = 0.4 and a ratio of 8 as constants, and the
       transfer run's phases came from sources with assumed delays.
     - major
     - The transfer run is made at 0 V with the clock generator cell driving
       the analog path and only the comparator's bits from a source. The
       residual is estimated with the netlist's Ch1 over Cs1 and the
       reference as sampled in the run, which also sets the model's DAC
       level. Clock jitter stays an assumption (100 ps rms), and the model's
       SNDR at ten times it is printed.
     - tests/test_blocks.py (no block run at the agreement level, bits on d
       between latch and phi2); model_agree at tt over 192 cycles in CI
       (row model_agreement); model_sndr prints sndr_jitter10_db.
   * - W4
     - The drawn core's wiring was not mirrored: the extracted OTA had
       foldp-vss at 47.4 fF against foldn-vss at 17.9 fF, and btn-tail at
       9.5 fF against btp-tail at 0.1 fF, so chopper and booster charge
       differed between the halves.
     - major
     - The OTA and the CMFB are drawn as one half and its mirror image with
       the p and n nets swapped, with one crossing at the axis where the
       common-centroid input pair needs inp and inn to change sides. The
       choppers keep mirrored device rows with mirrored track orders.
     - `make couplings` in `make check` (layout/couplings.py on the
       extraction: within 0.3 fF on the ports, within 10 % on the fold and
       booster nodes and the CMFB plates); signoff/core.toml with the planted
       fault core_dummy_gate; the offset rows in CI on the new extraction.
   * - W5
     - The decimated SNDR came from a chain whose passband ends near 450 Hz:
       the second half-band is -1.1 dB at 800 Hz and -6 dB at 1 kHz, and
       rejects 1.2 kHz by only 18.5 dB. The listed miss on that half-band's
       DC gain misread a half-band, for which H(0) = 1 - H(fs/2), so its
       1.000116 is the Nyquist ripple. The sinc3 phase counter wrapped at a
       power of two, and the cocotb bench did not check at which clock each
       output came.
     - minor
     - The chain's band is stated as 0 to 500 Hz (datasheet, Decimator), and
       the model's decimated SNDR is taken over it. The listed miss gave way
       to cases of each stage's ripple and of its rejection of what folds
       onto the band. The phase counter wraps at RATIO, and the bench checks
       the clock of every valid output.
     - tests/test_decimation.py (ripple, rejection, H(0) + H(fs/2) = 1, and a
       sine through both stages); the planted fault halfband_rejection (a
       slipped decimal point in the second stage); the decimator bench at
       RATIO = 32 and at RATIO = 24 (rows decimator_bench and
       decimator_other_ratio, with misplaced outputs counted as mismatches).
   * - W6
     - Every spectrum test passed with the Hann window replaced by a
       rectangular one.
     - minor
     - A case with a strong tone between bins just above the band, whose
       leakage without a window takes the SNDR from 73 dB to 43 dB.
     - tests/test_spectrum.py, and the planted fault spectrum_window (the
       window removed).
   * - W7
     - The error of the estimate at +0.2 V grows at the fast corner only:
       tran_dc reads 607 µV at fast against 36 µV at tt and 27 µV at slow,
       and the same 607 µV at -0.2 V. Copies of the deck read 80 µV at ff
       and 27 C and 85 µV at tt and 105 C, so it takes the fast process and
       the heat together, the signature of off switches leaking onto
       isolated plates, which also set the fast offset. The model has no
       such term, so it cannot predict the error.
     - major
     - Traced to Cs1, not to Ch1 and Ch2 (design failures, Gain error at
       fast): in gap 1 both of its plates float, the input switches' charge
       took the top plate to about 0.1 V, and there its off switches leak at
       105 C in step with the input level. A 125 fF capacitor from each
       bottom plate to ground (cells/sampler.spice) holds the step near
       20 mV. The transfer run at +0.2 V and fast went from -609 µV to
       -67 µV, and tran_dc at fast reads 66.9 µV.
     - tran_dc at fast; the project row function_margin (error at +0.2 V
       at most 200 µV, at every corner); `make agreement` (model_agree at
       tt, slow and fast, outside CI).
   * - W8
     - Three mismatch draws a corner cannot show the tail of the offset.
       The six whole-modulator draws at fast (CI and `make robust`) have an
       rms near 87 µV, so \|mean\| + 3σ is about 260 µV, well over the 150 µV
       stretch row that the three CI draws meet.
     - major
     - A Monte Carlo of the offset: at least 30 mismatch draws a corner from
       the transfer run, whose residual tracks the whole modulator's offset
       of the same draw within a few µV, reported as mean, σ and
       \|mean\| + 3σ for each corner.
     - `make montecarlo` (30 draws a corner from the transfer run): 47.4,
       31.0 and 204.3 µV at tt, slow and fast on commit 124e3f9, so the goal
       is missed at fast and stands in signoff/pending. Checked against the
       nine whole-modulator draws of CI; `make robust` was not rerun on this
       circuit.
   * - W9
     - This table still said that the offset runs stop (R1) and that c comes
       from a current-starved delay (R2), and other rows still described
       circuits and runs that the project has since replaced.
     - minor
     - Every row's fix and coverage read again against the cells, benches
       and results of the built design, and brought to them (this update).
     - This table itself.
   * - W10
     - signoff noted that the noise bench's operating point converged only
       by ngspice's transient fallback. In phase 2 phi1 is low, so Ch2's
       four plates have no DC path; at tt and slow the DC op failed, and the
       transient op left the OTA outputs 21 and 18 mV apart and their common
       mode 10 and 27 mV under 0.4 V. .noise linearised around that point,
       so the estimate (14.05 µV at worst) rested on an unsettled bias.
     - minor
     - benches/noise.sp ties each Ch2 plate to VCM through a noiseless 1 GΩ,
       a DC path only (the in-band figure with and without it agrees within
       1e-4 µV at the same bias), and a fine sweep sets the CMFB node where
       the DC solution gives 0.4 V of output common mode.
     - The noise bench at tt, slow and fast, with no fallback note: 13.08,
       12.33 and 14.11 µV in the clean-clone CI run of commit a70ae6c.
   * - X2
     - Switches with charge compensation cannot hold the isolated plates
       within a thermal voltage of their bus, since the buses differ: C2
       returns from the OTA's 0.4 V output level to VCM and pulls the phi1
       bus to about 0.21 V, while the phi2 bus sits near 0.29 V. At tt an
       off switch leaks under a picoampere, so the feedback switches' 36 µV
       rms share of the offset there is mismatch of their channel charge,
       which dummies do not remove.
     - major
     - C2 is split into halves returned to VCM and to VREFP, so both buses
       sit near 0.31 V and Ch2's isolated inner plates near 0.27 V. The
       budget at fast, run on the transfer run and paired draw by draw, then
       showed that the feedback and OTA-side chopper shares are neither
       leakage nor bus level: they barely move at 27 C and with the new
       levels. They are gate tunnelling current of the switches that are on
       while int1 is connected (3.7 nA from a 6 µm by 0.5 µm chopper switch at
       fast and 105 C, 0.29 nA at tt), whose mismatch lands on the
       unchopped bus. The inner Ch1 and Ch2 switches were halved in width.
       The input chopper, a drawn cell shared with the output chopper, is
       unchanged and holds the largest share at fast.
     - `make budget` at tt and at fast (BUDGET_BENCH=transfer), and
       `make montecarlo`.
   * - Y1
     - rstn falling while CLK is high leaves phi2, phi2e and phi1e free to
       stay or go high until the next falling edge.
     - minor
     - Stated in the datasheet (Operation, Ports).
     - None. The clockgen bench asserts rstn only from power-up.
