Design review
=============

The plan was reviewed before any circuit was designed. Each row below is a
failing case that the review showed by reading and arithmetic, with the fix
now in the design and the test or run of this project that covers it. A
second review of the plan added the cases D1 and D2, and a review of the
first cut, which read its netlists and reran its decks, added V1 to V3. A
review after three landings, which also read ngspice's source, added W1 to
W6.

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
     - offset bench, three mismatch samples at each corner. The OTA's own
       input offset over the same seeds, from the model's OTA block run
       (up to 1.7 mV), is in the datasheet. The offset runs stop, so the
       modulator's figure beside it is still missing.
   * - R2
     - A critical chopper flipping just after phi1 rises splits the charge of
       C2 and C3 between both signs, so int2 leaks and the loop loses 16 to
       20 dB or rails.
     - critical
     - Both chopper_ota instances are driven by c, which the clock generator
       moves in gap 2 from a current-starved delay after phi2 falls.
     - tran_dc prints chop_after_phi2_ns and chop_before_phi1_ns at every
       corner, and the project rows chop_after_phi2 and chop_before_phi1
       hold them to 3 ns. model_sndr fits int2's gain, leak and chopper
       charge from a transistor run of the analog path and models with them.
   * - R3
     - Demodulating w1 by c, or shifting y against w1 by one cycle, errs by
       2 to 8 mV, yet gives no error at inputs whose bit patterns repeat.
     - major
     - w1 is the plain plate difference, y[n] = c[n]·d[n] with the bit DAC1
       applied, and rstn clears the divider (thessa/balance.py).
     - tests/test_balance.py: 150 µV injected offset, c starting in either
       state, a one-cycle shift and a flipped w1 term, which must fail.
   * - R4
     - With C2 and C3 wired as in a low-pass loop, the chopper flip between
       phi2 and phi1 inverts int2's input and the loop rails in 3 cycles.
       An input chopper lagging c inverts the input.
     - major
     - C2 and C3 return their charge to the same side of the OTA input after
       the flip, and the input chopper toggles as phi2 rises.
     - tran_dc at +0.2 V, sign and size of the estimate (function_typical).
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
     - Each long delay is one current-starved stage into a small cap_cmim,
       DAC1 is gated by the comparator's completion, and the clock generator
       stays near 100 devices.
     - The 16-cycle CPU timing at tt and slow, and the CI wall time, in the
       README.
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
     - noise bench (inband_uv), and model_sndr with the OTA's noise from
       .noise, held by the row sndr_stretch.
   * - D1
     - Read as +1 when high, y = c·d is +1 where c equals d. An XOR output
       is then low in the +1 cycles, so DOUT ships inverted and no bench
       reads it.
     - major
     - DOUT carries y = XNOR(c, d) of each cycle. Its latch is open in the
       next phi1e, after c has toggled and before the comparator decides,
       and takes the complement of XNOR of the new c and the held d, which
       is y of the cycle before. tran_dc saves DOUT and the post counts the
       cycles where it differs from y of the cycle before.
     - Project row dout_match on tran_dc.dout_errors, and
       tests/test_post.py with one wrong DOUT bit.
   * - D2
     - Offset, noise, OTA gain and phase margin must hold on the extracted
       core, yet their benches load only the schematic, so an asymmetric
       coupling of 1 fF in a drawn chopper (about 1 mV) would pass.
     - major
     - When the core is drawn, the offset, noise and ota_ac benches take the
       extracted netlists of the drawn cells, built earlier in the same CI
       run, and fail when one is missing, with mismatch kept on.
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
     - Every stack node in clockgen and the comparator has a tie-off to a
       rail, latch storage nodes carry their capacitors, the NAND gates
       that drive phi1eb and phi2eb are sized for their real load, the OTA
       fold nodes are clamped, the input that switches last sits next to
       the output of its stack, and the benches keep only method=gear. Runs
       still stop where one step of a few ns holds a slow edge through a
       gate with a small output: the iterates take a node volts outside the
       rails, and ngspice restarts an OSDI device from the diverged iterate
       (doc/failures.rst). Open.
     - `make robust` (the clock generator bench and the 16-cycle timing
       bench at tt, slow and fast, default tolerances) and `make timing`
       (CPU time a cycle). The timing bench finishes at tt and fast, the
       clockgen bench at tt and fast, and both stop at slow.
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
       leaves out, is carried as a wiring estimate on every MIM plate.
     - tran_dc prints the lowest and highest plate voltage, and the project
       row plate_margin holds both 50 mV inside the rails at every corner.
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
       CI). The README records which runs finished.
   * - W2
     - At steps longer than the latch's regeneration time the backward
       formula damps or flips the growing difference, so a slow comparator
       decision is wrong or resolves later inside one long step. The old
       three-stage comparator took 7 to 12 ns.
     - major
     - A StrongARM latch with a PMOS input pair and a NAND set-reset latch,
       clocked a master half period before its bit is used, deciding in about
       2 ns at slow.
     - The clockgen bench, 64 sample periods at tt, slow and fast, with
       ±100 µV, ±1 mV and ±0.2 V inputs: rows comparator_bits (0 wrong bits)
       and comparator_decide (at most 5 ns).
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
