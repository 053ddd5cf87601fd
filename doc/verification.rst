Verification
============

The rows of the specification are judged by ``signoff run`` in CI, and the
results table of the datasheet holds the figures of the clean-clone CI run of
2026-12-24 at commit 129762d (``.ci/run``, SIGNOFF PASS for signoff/core.toml
and for signoff/thessa.toml). A figure whose source is the schematic comes
from transistor benches with the drawn core (ota, cmfb, chopper_ota and
chopper_in) extracted and the other blocks as schematics.

Whole-modulator runs
--------------------

Every bench that runs the clock generator (tran_dc, offset, model_agree,
cmfb, clockgen and timing) uses method=gear and reltol=1e-4, because the
charge-balance estimate reads microvolts, and none carries rshunt, cshunt or
trtol. tran_dc, offset, model_agree, timing and the model's transfer run
also set chgtol=1e-13 from the end of the supply ramp, which takes 43 % off
their time points (Design failures, CI wall time). The bench clock
(benches/clock.inc) has a corner at 45 % of each 1 ns edge, just below the
clock buffer's threshold, so that ngspice restarts its step there, and its
waveform repeats from the middle of the low half. Without that corner, one
offset run at tt stopped on a 0.4 ns step across the threshold (Design
failures, Synchronous clock generator). The whole-modulator benches ramp the
supplies over 20 µs.

With the synchronous clock generator, the narrower feedback switches with
their common-mode hold capacitors, the 20 µs supply ramp and the mirrored
core, every long run of the clean-clone CI run of 2026-12-24 at commit
129762d finished. These are tran_dc at tt, slow and fast, offset with three
mismatch samples at each corner, model_agree at tt, and the cmfb, clockgen
and gain_boost benches at every corner. With chgtol=1e-13 from the end of
the ramp, every one of them finished again in the clean-clone CI runs of
2026-12-25 at commits a27151e and 333bead.

The table gives the offset of the whole modulator on transistors, with the
drawn core extracted, by mismatch sample. Beside it stands the residual of
the model's transfer run for the same seed (``make model-mismatch`` at commit
2e6a0f3, the same netlist), whose deck holds the same cells in the same order
and so takes the same mismatch draws. The last column is the OTA's own input
offset from its block run of that seed, which holds fewer cells and so is
another draw of the OTA.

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

.. image:: offset.png

The offset row is met at every corner, at most 136.7 µV against 500 µV, and
so is the 150 µV stretch row. The OTA's offset of up to 1.6 mV is chopped
away. The previous CI run (commit 5e52cd8, the same circuits before the core
was mirrored) read 24.3, 37.3 and 59.6 µV at tt, 29.5, 18.1 and 37.1 µV at
slow, and -153.2, 76.2 and 158.4 µV at fast.

``make robust`` (the offset bench with a second draw of mismatch,
``--seed 2``, three samples at each corner, outside CI) ran on 2026-12-24 on
the offset netlist of commit 861db1c, with the fixed feedback switches and
before the mirrored core. All nine runs finished, with offsets of -36.9, -7.9
and -18.1 µV at tt, -36.9, -13.4 and -10.0 µV at slow, and 62.2, 96.3 and
-78.9 µV at fast, so every draw also met the 150 µV stretch row. It was not
run again on the mirrored core.

Before the fix of the feedback switches the same CI samples read -2.0, 94.7
and 234.4 µV at tt, 23.1, 58.9 and 162.8 µV at slow, and -212.7, 78.4 and
858.8 µV at fast (clean-clone CI run of 2026-12-23 at commit 38dd27d). The
trace of fast sample 3 (Design failures, Offset at fast) found the cause in
the Ch1 and Ch2 switches. Each opening switch left its channel charge on an
isolated plate pair that held its common mode on about 25 to 70 fF, so the
plates fell 170 to 220 mV, to 60 to 100 mV from ground, where an off switch
at 105 C leaks nanoamperes. Ch1 and Ch2 both hang between the OTA-side
choppers, so the mismatch of those leaks entered as DC input offset. With
mismatch off in the feedback block alone that sample read 21.5 µV. The
switches are now 2 µm (Ch1) and 1 µm (Ch2) wide instead of 6 and 2, and a
120 fF capacitor from each output-side plate to ground holds the pair's
common mode, so the plates fall about 50 mV. plate_margin rose from 54.2 mV
to 150.7 mV (slow).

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

In the same CI run (commit 129762d) tran_dc found no DOUT error, the chopper
edge 488 ns from both phases and the plates at least 148.6 mV inside the
rails at every corner. The error at fast, an estimate 0.30 % below the input,
changed little with the feedback fix (719.2 µV before) or the mirrored core
(630.1 µV before). It was traced to Cs1 (Design failures, Gain error at fast)
and fixed with a hold capacitor on each bottom plate. The clean-clone CI run
of commit a70ae6c reads 12.9 µV at tt, 4.1 µV at slow and 78.2 µV at fast,
within the project row function_margin (200 µV at every corner), with the
plates at least 187.0 mV inside the rails. Its offset draws are -11.7, 17.7
and -20.2 µV at tt, -4.9, 8.1 and -9.2 µV at slow, and -46.2, 122.1 and
-85.1 µV at fast (whole modulator, drawn core extracted).

One offset run of the first CI run with the fix (commit 699ff54), slow
sample 3, stopped at 4.537 µs in the 10 µs supply ramp, where the clock
generator's nodes, lagging the supply at -40 C, snapped to their reset states
together. In 100 draws of that ramp at slow, 3 runs stopped. With the 20 µs
ramp that the whole-modulator benches now use, 0 of 200 stopped at slow and
0 of 80 at tt and fast (Design failures, Supply ramp at slow).

Monte Carlo of the offset
-------------------------

Three whole-modulator draws a corner cannot show the tail of the offset, so
``make montecarlo`` states it as \|mean\| + 3σ over 30 mismatch draws a
corner. Each draw is a transfer run (benches/model_transfer.sp through
benches/transfer.py): the analog path and the clock generator with the
comparator's bits from a fixed sequence, 32 sample periods after the supply
ramp, whose charge-balance residual at 0 V over the last 16 periods follows
the whole modulator's offset of the same draw, because its deck holds the
cells in the same order and so takes the same mismatch numbers. signoff
numbers the draws by seed, sample k of the default seed being seed k, so
draws 1 to 3 are the three draws of the CI offset row. σ is the sample
standard deviation.

The figures below are from ``make montecarlo`` of 2026-12-24 on the circuit
of commit 124e3f9 (schematic with the extracted core). All 90 runs finished.

.. list-table:: Transfer-run residual at 0 V over 30 mismatch draws, µV
   :header-rows: 1

   * - Corner
     - Mean
     - σ
     - \|mean\| + 3σ
   * - tt
     - -3.05
     - 14.80
     - 47.4
   * - slow
     - -2.58
     - 9.47
     - 31.0
   * - fast
     - -2.24
     - 67.35
     - 204.3

.. image:: montecarlo.png

The goal of 150 µV at every corner is met at tt and slow and missed at fast,
where the draws spread from -178 µV to +110 µV. The offset budget at fast
(above) puts nearly all of that spread in two shares, the input chopper's and
the inner feedback switches', and both come from the mismatch of the gate
tunnelling current of switches that are on while Ch1 is connected to the bus.
The fast figure stands in signoff/pending. The next step is an input chopper
of its own with a fraction of today's gate area, which is a change of the
drawn core.

Draws 1 to 3 of each corner are the draws of the CI offset row. Against the
clean-clone CI run of commit a70ae6c (whole modulator, same circuit) the
transfer residual differed by -1.3, -2.3 and 1.0 µV at tt, -0.9, -1.2 and
0.0 µV at slow, and -7.7, -12.4 and -8.3 µV at fast, where the whole
modulator read -46.2, 122.1 and -85.1 µV. The largest difference is 12.4 µV,
and at fast the transfer run reads about 8 % low, so the whole modulator's
\|mean\| + 3σ at fast is likely near 220 µV. The pairs come from
``python3 -m thessa.montecarlo --compare`` on the CI run's folders and
``build/montecarlo``.

Model agreement at three corners
--------------------------------

CI runs model_agree at tt alone, as the specification asks. ``make
agreement`` runs it at tt, slow and fast: block runs, the model, and the whole
modulator at +0.1 V over 192 cycles, compared by the charge-balance estimate.

.. list-table:: Model against transistors at +0.1 V
   :header-rows: 1

   * - Corner
     - Model (µV)
     - Transistors (µV)
     - Difference (% of full scale)
     - Run
   * - tt
     - 99 995.6
     - 99 993.3
     - 0.0006
     - model_agree in the clean-clone CI run of commit a70ae6c
   * - slow
     - 99 996.9
     - 99 998.1
     - 0.0003
     - model_agree by ``signoff sim``, 2026-12-24, commit 124e3f9
   * - fast
     - 99 988.7
     - 99 954.9
     - 0.0084
     - model_agree by ``signoff sim``, 2026-12-24, commit 124e3f9

The model carries no leakage or gate current, so its agreement at fast is the
check that those stay small at +0.1 V after the Cs1 hold (design review, W7).
The row's limit is 0.1 %.

make robust
-----------

``make robust`` was started on the circuit of commit 124e3f9 but every run
hit the bench's 60-minute time-out, because the machine was shared with other
runs (Design failures, make robust on a loaded machine). It has not been
rerun on this circuit. Its last figures, on the circuit of commit 861db1c,
stand under Whole-modulator runs.

Couplings
---------

``python3 layout/couplings.py``, run after ``signoff extract``
(``make couplings``, part of ``make check``), prints each extracted coupling
of the drawn core beside its mirror. It fails above 0.3 fF on the ports (inp, inn,
outp, outn and the chopper ports) or above 10 % on the OTA's internal nodes
and the CMFB's plates.

The check read the extraction of the drawn core as CI builds it (2026-12-24,
commit 129762d). Every one of the 123 mirrored couplings that carry a limit
is within it, and 61 more couplings are their own mirror. The worst
difference for each limit is listed below.

===========  ======  ================  ==================
Cell         Limit   Worst difference  Share of the limit
===========  ======  ================  ==================
ota          10 %    0.95 %            9 %
ota          0.3 fF  0.083 fF          28 %
cmfb         0.3 fF  0.000 fF          0 %
cmfb         10 %    0.00 %            0 %
chopper_ota  0.3 fF  0.024 fF          8 %
chopper_in   0.3 fF  0.036 fF          12 %
===========  ======  ================  ==================

Each coupling of 2 fF or more that carries a limit is listed below beside
its mirror. The script prints every one.

===========  ==========  ======  ==========  ======  ===============  ============  ===
Cell         Coupling    fF      Mirror      fF      Difference (fF)  Limit         Met
===========  ==========  ======  ==========  ======  ===============  ============  ===
ota          foldn-vss   32.462  foldp-vss   32.369  0.093            10 %          yes
ota          foldp-tail  18.424  foldn-tail  18.249  0.175            10 %          yes
ota          inp-tail    12.569  inn-tail    12.488  0.081            0.3 fF        yes
ota          bdn-vss     10.854  bdp-vss     10.854  0.000            10 %          yes
ota          bdn-gbn     8.561   bdp-gbp     8.561   0.000            10 %          yes
ota          gbn-vss     7.931   gbp-vss     7.931   0.000            10 %          yes
ota          avdd-loadn  5.918   avdd-loadp  5.918   0.000            10 %          yes
ota          outn-vss    5.530   outp-vss    5.530   0.000            0.3 fF        yes
ota          foldn-outp  5.522   foldp-outn  5.522   0.000            10 %, 0.3 fF  yes
ota          foldn-gbn   4.702   foldp-gbp   4.702   0.000            10 %          yes
ota          loadn-outp  4.658   loadp-outn  4.658   0.000            10 %, 0.3 fF  yes
ota          btn-loadn   4.657   btp-loadp   4.657   0.000            10 %          yes
ota          inn-vss     4.575   inp-vss     4.492   0.083            0.3 fF        yes
ota          bdn-btn     4.569   bdp-btp     4.569   0.000            10 %          yes
ota          avdd-btn    4.201   avdd-btp    4.201   0.000            10 %          yes
ota          btn-gbn     4.153   btp-gbp     4.153   0.000            10 %          yes
ota          btn-vbnc    4.007   btp-vbnc    4.007   0.000            10 %          yes
ota          avdd-outn   3.899   avdd-outp   3.899   0.000            0.3 fF        yes
ota          btn-vss     3.762   btp-vss     3.762   0.000            10 %          yes
ota          loadn-tail  3.456   loadp-tail  3.456   0.000            10 %          yes
ota          foldn-vbnc  3.203   foldp-vbnc  3.203   0.000            10 %          yes
cmfb         outn-vss    10.582  outp-vss    10.582  0.000            0.3 fF        yes
cmfb         bnh-vss     10.391  bph-vss     10.391  0.000            10 %          yes
cmfb         bnh-bnl     9.206   bph-bpl     9.206   0.000            10 %          yes
cmfb         bnl-vss     8.735   bpl-vss     8.735   0.000            10 %          yes
cmfb         tnh-vss     8.288   tph-vss     8.288   0.000            10 %          yes
cmfb         tnh-tnl     5.711   tph-tpl     5.711   0.000            10 %          yes
cmfb         tnl-vss     4.453   tpl-vss     4.453   0.000            10 %          yes
cmfb         bnl-vbcm    2.999   bpl-vbcm    2.999   0.000            10 %          yes
cmfb         tnh-vrefp   2.826   tph-vrefp   2.826   0.000            10 %          yes
cmfb         tnl-vcm     2.765   tpl-vcm     2.765   0.000            10 %          yes
cmfb         outn-tnl    2.656   outp-tpl    2.656   0.000            0.3 fF, 10 %  yes
cmfb         cmc-outn    2.450   cmc-outp    2.450   0.000            0.3 fF        yes
cmfb         tnl-vrefp   2.378   tpl-vrefp   2.378   0.000            10 %          yes
chopper_ota  ap-vss      5.157   an-vss      5.133   0.024            0.3 fF        yes
chopper_ota  ap-bp       4.751   an-bn       4.743   0.008            0.3 fF        yes
chopper_in   inp-outp    9.136   inn-outn    9.120   0.016            0.3 fF        yes
chopper_in   avdd-inp    5.592   avdd-inn    5.556   0.036            0.3 fF        yes
chopper_in   inp-vss     4.642   inn-vss     4.632   0.011            0.3 fF        yes
chopper_in   cib-outp    2.258   cib-outn    2.257   0.000            0.3 fF        yes
===========  ==========  ======  ==========  ======  ===============  ============  ===

Tests
-----

``make test`` runs the pytest cases of the charge-balance estimate, the
raw-file reader, the results table, the FFT SNDR, the model, its block-run
fits and the decimator's reference, one that the agreement deck reads in the
files it includes as signoff does, one that no block run is made at the
agreement level, and cases of the offset budget's copies and of the plots'
offset reader. No case is listed as a miss now.

The earlier listed miss, test_halfband_dc_gain_is_one of the second
half-band, expected a DC gain within 1e-4 of 1. A half-band with a centre
tap of 0.5 has gains at DC and at half its input rate that sum to 1, so its
1.000116 is the mirror of its -78.7 dB at 2 kHz. As the design review asked
(Design review, W5), it gave way to cases of each stage's ripple over the
chain's band of 0 to 500 Hz, of its rejection of what folds onto that band,
and of a sine through both stages.

Two planted faults check that the tests can fail. spectrum_window takes the
Hann window out of the SNDR, and halfband_rejection moves the decimal point
of the second stage's outer coefficient. Each must make its pytest file fail
on the named case.

The clean-clone CI run of 2026-12-24 at commit 129762d caught the five
planted faults:

- sinc3_width, 49 wrong outputs
- cs1_value, 67.3 dB at fast and 67.3 to 68.8 dB over the corners
- cmfb_polarity, 36 cycles at every corner
- spectrum_window and halfband_rejection, each of which made its pytest file
  fail on the named case

Run time
--------

``make timing`` runs the supply ramp, the reset and 16 sample periods of the
whole modulator on one core. On 2026-12-24 at commit 14e3df6, with no other
run on the machine, it took 94.1 s of CPU at tt and 104.5 s at slow. That is
5.9 s and 6.5 s a sample period with the 20 µs ramp and the reset charged to
the 16 periods, against a budget of 3 s at slow. On 2026-12-23 at commit
eceda00, with the 10 µs ramp and eight other ngspice runs sharing the eight
cores, it took 7.1 s and 8.0 s. The budget is missed and stands in
signoff/pending. The synchronous clock generator spends about 750 time
points a sample period, most of them in the few ns after each of the eight
master edges (Design failures, Synchronous clock generator).

The whole CI run (``.ci/run`` in a clean clone, 8 cores, empty HOME) took
62.6 minutes of wall time on 2026-12-24 at commit 129762d (49.8 minutes in
the spec stage and 12.3 in the planted faults), over the 60 minutes aimed at
and within CI's 120. The previous CI run with these circuits (commit
7d633e1, whose planted cmfb_polarity patch no longer applied to the mirrored
layout script) took 71.1 minutes, 56.7 of them in the spec stage, and the
last one before the mirrored core, at commit 5e52cd8, 50.2 minutes. The
thirteen whole-modulator runs now take 25 to 27 minutes each with eight of
them sharing the eight cores, against about 21 before, and they run in two
waves. The time stands in signoff/pending. The clean clones were made in
/tmp, where the project's ../shared folder is absent, so signoff reported its
lock comparison as not applicable there. ``signoff lock`` in the working tree
passed.

On 2026-12-25 the machine ran about 2.5 times slower a core. The timing bench
at tt (``signoff sim``, no other run on the machine) took 230.9 s of CPU at
commit 14e3df6, against the 94.1 s above, and 276.6 s at commit b73addb. A
clean-clone run of commit b73addb took 138.3 minutes and failed: the
model_agree command at tt, whose 60 minutes cover its OTA run, its transfer
run and a whole-modulator run in sequence, had not finished. Every other
figure equalled that of commit a70ae6c. The next clean-clone run, of commit
e016db9 (circuits unchanged), passed in 134.1 minutes, with 104.4 minutes in
the spec stage and 28.7 in the planted faults. The first wave of
whole-modulator runs took 46 to 49 minutes, and model_agree finished within
its 60. Both runs exceed CI's 120 minutes.

Since commit a27151e, tran_dc, offset, model_agree, timing and the model's
transfer run set chgtol=1e-13 from the end of the supply ramp, and
model_agree runs its transistor run beside its block runs (Design failures,
CI wall time). The clean-clone CI run of a27151e on 2026-12-25 (empty HOME,
in a clone beside ../shared, lock compared) passed in 84.9 minutes: 57.2 in
the spec stage and 26.6 in the planted faults. Its 13 whole-modulator runs
took 25 to 30 minutes each with eight sharing the cores, and 90,773 to
93,585 time points, against 46 to 49 minutes and 156,077 to 166,678 in the
run of e016db9. The planted faults are led by cmfb_polarity, whose cmfb
bench runs its three corners in turn, about 9 minutes each; cs1_value took
19.2 minutes. The cmfb bench had the chgtol change in that commit too, where
it did not act, and was then returned to its earlier deck: ``signoff sim``
of it at tt afterwards read 7 cycles and 0.005250563 %, as in the run of
e016db9. ``make timing`` after the CI run took 117.6 s of CPU at tt and
108.2 s at slow (7.35 s and 6.76 s a sample period), and the timing bench
at tt, run with the old and the new decks side by side, 182.9 s and
115.4 s.

The change of step control moved the figures of the long runs, with the
same circuit and seeds: the offsets by up to 7.7 µV (tt sample 2 from
17.708 to 10.038 µV, slow sample 3 from 9.157 to 1.519 µV; the fast samples
by 0.2 to 1.2 µV), the function error by up to 1.9 µV, model agreement from
0.000576 to 0.000646 %FS and the model's SNDR by up to 0.18 dB (77.85 to
78.02 dB at fast, through the fitted int2 leak and injection of the transfer
run). So much the step control alone moves these figures. The SNDR stretch
row is met in this run by 0.02 dB, less than that.

The clean-clone CI run of commit 333bead, with the cmfb bench returned and
nothing else changed in the benches, passed in 84.3 minutes on the same day
(56.5 in the spec stage, 27.1 in the planted faults, lock compared). Every
figure equalled that of the run of a27151e but cmfb_overshoot at fast,
which read 0.0044354 % as in the run of e016db9. The README's table holds
this run's values.

The decimator's flow (``bash flow/run.sh``) takes 3 to 4 minutes on 2 cores,
timing included. On the platform's own tracks, and with the platform's
global-routing layer adjustment of 0.05 against 0.3 now, it took
8.3 minutes.

Offset budget
-------------

``make budget`` runs the offset bench with mismatch on one block at a time
and once with none, at the corner in BUDGET_CORNER (tt by default).
BUDGET_BENCH=transfer runs the 32-cycle transfer run in place of the whole
modulator, which costs about 4 minutes of CPU a run instead of 25, and its
residual at 0 V follows the whole modulator's offset of the same draw (Monte
Carlo of the offset, below). Each block's run simulates what CI simulates, the
drawn core as extracted, from copies of Magic's extraction and of the
schematics in which every kit device outside the block has mm_ok=0, and it
reads each sample's signed estimate. The kit draws a mismatch number only for
a device with mm_ok=1, so the block's devices take other draws than in the
full run of the same seed. Each share is a draw of that block alone, and the
shares are not the CI samples split up.

The figures below are from its run of 2026-12-24 (schematic with the
extracted core), whose offset netlist (cells, drawn core and benches) is
that of commits 7d633e1 and 129762d, with three samples a block. All 22 runs
of 208 sample periods finished.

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

With the mirrored core the systematic offset is -0.2 µV, and the OTA's own
mismatch, up to 1.6 mV at its input in the model's OTA runs, is chopped down
to 0.1 µV. The feedback switches take the largest share, 36 µV rms and
61.8 µV in one draw, and the OTA-side choppers the next, 10.8 µV rms. The
next step toward 150 µV at every corner is therefore in the Ch1 and Ch2
switches, whose channel charge and leakage enter between the OTA-side
choppers.

The first run of the budget gave every figure, but signoff refused offsets of
0.3 µV as "not printed in uV" against the 500 µV limit. The offset and
tran_dc benches now list their microvolt figures as printed.

At fast the budget ran on the transfer run, on 2026-12-24 (schematic with
the extracted core, three draws a block, every run finished). A block keeps
the same mismatch numbers at every corner and in every circuit that keeps
its devices, so the columns compare draw by draw. The first column is the
circuit of commit 129762d, the second the circuit of commit 124e3f9, with
the Cs1 hold capacitors, C2 returned at 0.4 V and the narrower inner Ch1 and
Ch2 switches.

.. list-table:: Transfer-run residual at 0 V and fast with mismatch on one block, µV
   :header-rows: 1

   * - Block with mismatch
     - 129762d, by draw
     - RMS
     - 124e3f9, by draw
     - RMS
   * - none
     - -4.6
     - 4.6
     - -4.7
     - 4.7
   * - input chopper
     - -4.5, -4.9, -4.5
     - 4.6
     - -4.8, -4.8, -4.7
     - 4.8
   * - sampler
     - -4.9, -2.7, -4.1
     - 4.0
     - -4.3, -4.3, -3.5
     - 4.1
   * - OTA, CMFB and bias
     - -4.9, -4.7, -5.4
     - 5.0
     - -5.3, -4.9, -5.7
     - 5.3
   * - OTA-side choppers
     - 117.5, -55.8, -20.7
     - 76.1
     - 112.9, -58.4, -3.2
     - 73.4
   * - feedback switches
     - -7.5, 120.0, -28.5
     - 71.3
     - 14.2, 51.8, -25.1
     - 34.2
   * - comparator
     - -4.6, -4.6, -4.6
     - 4.6
     - -4.7, -4.7, -4.7
     - 4.7
   * - clock generator
     - -4.5, -4.5, -4.5
     - 4.5
     - -4.7, -4.7, -4.7
     - 4.7

The systematic offset at fast is -4.7 µV. The OTA-side choppers and the
feedback switches are the only blocks whose mismatch moves it. The budget at
fast and 27 C (the same runs of commit 129762d with the temperature set to
27 C) read 0.0, 105.4 and -19.3 µV for the feedback switches and 66.4,
-28.3 and -20.7 µV for the choppers, so neither share is leakage. Both are
the mismatch of the gate tunnelling current of the switches that are on while
Ch1 is connected to the bus, which grows about thirteen times from tt to fast
(Design failures, Offset shares at fast: gate current). Narrower inner Ch1
and Ch2 switches halved the feedback share. Nearly all of the chopper share
comes from the input chopper, which is a drawn cell shared with the output
chopper and is unchanged.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at four
crossings of the specification's ranges (benches/crossings.toml). The
figures below are from its run of 2026-12-23 at commit 699ff54, outside CI,
on the schematic with the extracted core. Every run finished and every row
that these benches carry was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_ac gain, PM
     - noise
     - cmfb
     - clockgen
     - timing, 16 cycles
   * - ss, -40 C, 1.08 V, typical passives (ss_cold)
     - 80.7 dB, 74.8°
     - 12.8 µV
     - 8 cycles, 3.3 mV off
     - 0 bit and logic errors, decides in 1.70 ns, 0.82 µW
     - finishes, plates down to -0.2 mV
   * - ff, 105 C, 1.08 V (ff_hot_low)
     - 67.9 dB, 73.7°
     - 13.9 µV
     - 0 cycles, 6.0 mV off
     - 0 bit and logic errors, decides in 0.64 ns, 1.02 µW
     - finishes, plates 166 mV inside the rails
   * - ff, 105 C, 1.32 V, wcs passives (ff_wcs)
     - 68.1 dB, 74.2°
     - 12.6 µV
     - 1 cycle, 5.7 mV off
     - 0 bit and logic errors, decides in 0.44 ns, 1.77 µW
     - finishes, plates 163 mV inside the rails
   * - ss, -40 C, 1.08 V, bcs passives (ss_bcs)
     - 80.7 dB, 74.4°
     - 13.5 µV
     - 8 cycles, 3.4 mV off
     - 0 bit and logic errors, decides in 1.69 ns, 0.75 µW
     - finishes, plates down to -0.2 mV

The timing bench takes its plate extremes from 20 µs, the first sample
period after the reset, so at the slow crossings they include the start-up,
where a plate touched -0.2 mV. The plate_margin row is judged on tran_dc's
192 measured cycles, where the least margin at slow was 150.7 mV (tran_dc at
tt, slow and fast by ``signoff sim`` at commit 699ff54).
