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

Clock source
------------

tran_dc at tt stopped with "timestep too small" exactly at rising clock edges
(37.34375 µs and 60.78125 µs, both 10 µs plus a whole number of periods),
whatever the tolerances, the solver, gmin, rshunt or minbreak. The PULSE
source of the bench clock was replaced by a repeating PWL with the same 2 ns
edges, and one reduced test deck then finished, but later runs still stopped
at the PWL's rising edges (see the entries below). The PWL stays. A clock
without breakpoints (tanh of a sine) stopped earlier still.

MIM capacitors above the model's range
--------------------------------------

Ch1 and the 10 pF decoupling capacitors were first drawn as single
81.6 µm plates, but the kit models cap_cmim from 7 µm to 75 µm a side. Each is
now two 57.65 µm plates in parallel.

NaN at clock edges in the whole modulator
-----------------------------------------

With the PWL clock, tran_dc and the timing bench still stopped with
"timestep too small" at clock edges, at all three corners. The node that
ngspice names is only the first free node of the matrix (vrefp, or vrefn when
vrefp was driven ideally), because the whole solution had turned to NaN. The
comparator's tail, which floats on junctions alone in reset, was one source,
and now carries its well and wire capacitance (5 fF). For a while the
modulator benches ran with trtol=1, KLU, rshunt=1e9 and cshunt=2f, which only
postponed the failure and leaked Ch1 through the shunt. They were removed once
the analog path ran at the default tolerances (see the entries on the fold
nodes and the isolated plates below).

Clock generator
---------------

- Every transmission gate of the first cut had gate and source swapped, so the
  divider never toggled. The cell was rewritten in drain, gate, source order.
- With only the bias diode on vbd, each current-starved edge moved vbd by
  20 mV, about a third of the sink current. vbd now has 1 pF.
- Positive-feedback pull-downs on the delay nodes made ngspice stop. They were
  removed.
- Restoring inverters with a few fF of load made ngspice stop on NaN, or flip
  latches with nothing driving them, when they tripped inside a long step.
  enable1, enable2 and the chopper clock carry 100 fF.
- The master latch of the DOUT register flipped in gap 2. DOUT is now one
  latch, open during phi1e, which takes the bit of the cycle before from d and
  the complement of the new c.
- Gap 2 reached 47.5 ns at slow. Its delay capacitor was cut to 42 fF and the
  restoring inverters widened.

Comparator
----------

With exactly zero input, as at every start-up, the symmetric comparator stayed
metastable for many ns and ngspice stopped at slow during the supply ramp. One
input device was made 0.5 % wider, and latch is held low while rstn is low.
The wider device is gone again (see the next section), and the clockgen bench
now starts with 1 mV between the inputs until its stimulus begins.

OTA, CMFB and bias
------------------

- A plain NMOS cascode gave 43 to 56 dB, because it gains only about 20 with
  0.2 V across it. The cascodes are now gain-boosted by small PMOS-input
  amplifiers that hold the fold nodes at vbnc. Their input devices at
  L = 1 µm left 66 dB at fast, and L = 2 µm gives 70.5 dB.
- The first cascode-bias diode put the fold nodes at 0.13 V, with the sinks in
  triode. A denser diode and a follower moved them to 0.2 V.
- vbcm from a plain diode copy of vbn put the output common mode up to 10 mV
  off. It now comes from a quarter-size replica of a fold node, and every sink
  finger is 0.75 µm wide so that the replica matches despite the narrow-width
  effect.
- Charge injection of the CMFB's bottom-plate switches raised the output common
  mode by 11 mV (phi1) to 20 mV (phi2). The switches are now 0.15/0.5 µm, the
  capacitors larger, and half-size dummies on cmc are driven by phi1b.
- In ota_ac, a .dc sweep of cmc from a rail left ngspice on its transient
  operating point. A temporary common-mode loop now finds the operating point,
  and cmc is held there for the AC run.

Clock path at default tolerances
--------------------------------

The clockgen bench was asked to run 64 cycles with method=gear alone. Each run
below is that bench at the corner named.

- With 20 fF on only the stack nodes, on only the delay feet, or on only the
  comparator's stack nodes, slow still stopped, each time near 81 µs instead
  of 51 µs. A linear 1 pF in place of the cap_cmim on vbd moved the stop to
  135 µs. ngspice names vbd only because it is the first node that fails the
  convergence test, so none of these showed the cause.
- At tt and fast the first cut finished, but with 4 and 2 wrong bits and
  decisions of up to two cycles. Around 1 mV the comparator's regeneration
  started inside one step of 0.3 to 1 ns, and the backward formula flipped
  the sign of the few mV it started from, or held the latch at its metastable
  point. The same cell at reltol=1e-5 decided every cycle right. A double-tail
  comparator and a slower latch failed the same way. The comparator is now
  three integrating stages (input pair, a second stage that discharges qp and
  qm, and a latch) with 21 fF on each of the six dynamic nodes, so the latch
  starts from a difference many times the input. Both input devices are equal.
- In a double-tail version the set-reset latch hung on the regenerating nodes
  and, by its state-dependent load, gave the comparator a memory of its last
  bit (d stayed low at tt). In the three-stage comparator that load sits on op
  and om, which start from a large difference.
- Nodes inside stacks floated with both devices off (clockgen a1, a2, k1, la,
  ci1, c1, ro, the DAC stacks; comparator d1, db1, lp, lm and the tail in
  reset). Each has a tie-off now. In the three-device DAC stacks the tie-off
  gated by done alone left dp1 floating at 1.32 V at tt while d was low, since
  the nmos below passes no high level, so dp1 and dn1 have a second tie-off
  gated by d and dbar. A tie-off on the middle node of an and-or-invert done
  gate drew 20 µA, and the gate was replaced by three nand gates.
- At fast the run stopped as chop rose and the pass gate of the cn latch
  fought its keeper on a few fF. cin, cn and ys carry 21 fF.
- At tt the run stopped exactly at a rising clock edge, with the whole circuit
  quiet and a step of 6.25e-20 s. The pulse() clock was replaced by a PWL that
  lists every edge, and the same circuit ran 64 cycles.
- With the second stage of the comparator 2 µm wide, tt passed but slow and
  fast stopped at the start of regeneration, qp falling 0.3 V in a 1 ns step.
  At 0.5 µm the bench runs 64 cycles at every corner. At 1 µm tt and slow
  stopped again, so the margin is small.

A repeating PWL (r=) for the clock and the comparator stimulus, in place of
the edges listed one by one, gave 2 DOUT errors at fast and a stop at slow
after 32 cycles, so the bench keeps its edges listed.

Open: at fast the bench finishes with 10 wrong bits, and the bench costs 2.7 to
3.2 s of CPU a cycle, twice the budget of the whole modulator.

NaN at slow and in mismatch samples (open)
------------------------------------------

With the options above, the whole modulator runs 208 cycles at tt and fast,
but in the CI run of 2026-12-22 tran_dc at slow stopped after 28 cycles, and
three of the nine offset runs (tt sample 2, slow samples 1 and 2) also stopped,
each exactly at the start of a rising clock edge. gmin=1e-9 did not change the
failure of tran_dc at slow. Runs with tmax = 10 ns, or with maxord=1, ran for
23 minutes without stopping and were then ended unfinished, so neither is
shown to cure it. The cause is not found.

Analog path on bench phases
---------------------------

To separate the analog path from the clock path, a scratch deck drives bias,
chopper_in, sampler, ota, cmfb, both chopper_ota instances, feedback and the
comparator with PWL phases of 2 ns edges at the timing of the architecture,
with only method=gear. Its first runs were wrong in two ways that belong to the
bench. The comparator's latch was high during the supply ramp, so the
comparator sat metastable on equal inputs and ngspice stopped at 6.5 µs (slow),
and latch is now held low until the release of reset, as clockgen does. A
behavioural stand-in for the comparator with a gain of 200/V stopped ngspice
where vop and von crossed (tt), and 50/V with a 1 ns pole did not.

OTA fold nodes
--------------

With the original cells, the deck stopped with "timestep too small" about
150 ns into phi2, at slow in cycle 23 and, with the plate capacitances below,
at tt in cycle 3. The whole modulator stopped at the same point (tt, cycle 1).
In each case a fold node of the OTA was running up to the tail (0.86 V at
slow), because the sinks carry 12 µA against the 18 µA tail. A phase step
that steers the input pair fully cuts one cascode off, its booster rails, and
the excess current lifts the fold node until the input device is in triode.
Neither 20 fF on the booster outputs (slow, cycle 35) nor 20 fF on the
comparator's sp and sn (slow, cycle 3) helped. 20 fF on the fold nodes did,
but is no real wire load and was not kept. A diode-connected NMOS
(0.5/0.13 µm) on each fold node now holds it below 0.6 V and leaks at most
45 nA at the 0.2 V fold level. The OTA gain at fast fell from 70.5 dB to
69.6 dB. With it, the deck runs 40 cycles at tt, slow and fast with the
comparator as it is, at vdiff 0.2 V and 0 V and with tmax 40 ns.

Isolated Ch1 and Ch2 plates
---------------------------

While isolated, a capacitor pair holds its common mode on junctions and
wiring alone, because the kit's cap_cmim has no bottom-plate capacitance. The
charge of the opening switches took Ch2's inner plates to -130 mV (slow) and
Ch1's inner plates to 51 mV, and C2's top plates to 0 V. The Metal5 bottom
plates are now estimated with cparasitic from the kit's 7.1 aF/µm² and
27.5 aF/µm to substrate: 62 fF on each outer plate of Ch1, 14 fF on Ch2,
8 fF on C2 and 2 fF on C3, with 5 fF of wiring on every Ch2 plate. Over
40 cycles the Ch1 and Ch2 plates now stay between 119 mV and 535 mV at every
corner.

Whole modulator at the default tolerances (open)
------------------------------------------------

With the analog fixes and the clock path of the previous sections, and only
method=gear, the timing bench stopped at slow in cycle 3.5 and at tt in
cycle 13.5, each time 25 to 40 ns after the clock fell, as enable2 tripped and
phi2eb fell in one step of 0.4 ns. The clockgen bench had loaded phi1eb and
phi2eb with 300 fF, but in the modulator nothing but two inverters hangs on
them, so the NAND gates that drive them (sized for 300 fF) switched a few fF
with 2 µm devices. With 300 fF added on both nets the slow run went past the
stop, which located it. The NAND devices are now 0.5 µm (PMOS) and 1 µm
(stacked NMOS) with 3 fF of local wire, and the clockgen bench no longer loads
those nets. The timing bench then finished at tt and fast, and at slow it
stopped in cycle 5.5 while the comparator regenerated.

Each stop ends on exactly 6.25e-20 s, one eighth of ngspice's least step, after
steps of about 0.5 ns in which every saved node is finite. The solution turns
to NaN at a point where ngspice cannot converge at any step, so a device
evaluation fails rather than the step control. Runs of the same deck from
its last stop (slow, to 60 µs) gave:

- the trapezoidal method: past the stop, but the full benches then stopped at
  every corner and plates rang 55 mV below ground at fast, so it is not used
- KLU: stopped at 56.9 µs instead of 31.5 µs
- pivrel = 0.1: stopped at the same point
- gear with maxord = 1: stopped at 35.4 µs

tran_dc at default tolerances still stops at every corner (tt after 28
cycles, fast after 24, slow after 5), and the clockgen bench stops at slow
after 48 cycles. The next section gives the mechanism.

Drawn CMFB common mode
----------------------

With the drawn core extracted, the cmfb bench at tt and fast settled 16 mV
from its reference and never came within 10 mV (34 cycles), where the
schematic settles in 3 cycles with 4.7 mV. The extraction shows about 12 fF
between cmc and the switched plates tpl and bpl, against 1 to 4 fF to the
other three pairs, and 13.8 fF from cmc to outp against 3.2 fF to outn. A
coupling between cmc and a switched plate acts as one more capacitor in the
charge balance, so it moves the level the loop settles to. The metal2
tracks above the capacitors ran cmc beside outp and tpl across the whole
cell.

Divergence at comparator decisions (open)
-----------------------------------------

The timing bench at slow stopped at 31.5067 µs, 23 ns after a falling clock
edge, with a step of 6.25e-20 s at vrefp. To see the Newton iterates, a probe
module was compiled with OpenVAF that prints the voltages of its 16 terminals
at every evaluation and adds nothing to the matrix. With one probe on the
comparator's nodes and one on the top-level nodes, the run stopped at the
same time.

At the last accepted point qp had fallen to 0.59 V and op was still at
-9 mV. The next step of 1.16 ns held the whole decision. op rises to
0.76 V, d and db settle, done rises, and the DAC gates in clockgen switch the
sampler. Newton did not converge within that step. The iterates moved the
sampler inputs to -2 V and dacp to -33 V, then d and d1 climbed about 5 V an
iteration to 215 V, and after 73 iterations every node was near 1e52 V and
then NaN.

ngspice cannot recover from such a step. It cuts the step by 8 and starts
Newton again from the last iterate, because OSDI devices read the previous
solution instead of predicting their terminal voltages from the stored states
as the built-in models do, and PSP103 has no voltage limiting. Every retry
therefore started from NaN until the step reached delmin/8. PSP103 returns
NaN once a junction is forward biased by about 1e7 V (one sg13_lv_nmos at
-40 °C with its drain at -1e7 V). vrefp is named only because it is the
first node of the matrix.

The place of the stop moves with any change of the cell, and every variant
tried at slow stopped earlier, each at a comparator decision:

- without the tie-offs on lp, lm, d1 and db1: 17.85 µs
- with xqp and xqm at 0.3 µm: 17.86 µs
- with xlnp and xlnm at 0.3 µm: 25.65 µs

PSP103 compiled again from the kit's Verilog-A with the current OpenVAF
stops at 25.65 µs with the cell unchanged. There the first iterate of the
failing step already put 54 V on sampler devices, and the NaN came from a
clockgen DAC stack node driven to 7.5e7 V. swign, swigate and swgidl set to 0
on a copy of the model card left the stop at 31.5067 µs. The comparator alone
on the saved waveforms of its inputs and latch, and the comparator with
clockgen on replayed inputs, both finish, because the replayed PWL puts a
breakpoint at every saved point and the steps stay short. The smallest deck
that fails is still the whole modulator.

Longer latch devices in the comparator, to slow the regeneration below the
step that ngspice takes before it (slow, run from the same start to 90 µs),
moved the stop only: the regenerative pairs at L = 0.5 µm stopped at
33.48 µs, at L = 1 µm at 37.38 µs, and the NMOS pair at 2 µm with the PMOS
side at 1 µm at 35.43 µs, each at a later clock event. The option newtrunc
left the stop at 31.51 µs. The cell is unchanged.


Newton overshoot at small nodes (open)
--------------------------------------

The timing bench at slow stopped at 15.9 µs after 19 s of CPU, which made it
the smallest failing deck. A probe module (OpenVAF, it prints its terminal
voltages at every evaluation and adds nothing to the matrix) was placed on
every node of the flattened circuit, 191 probes in all, so the Newton iterates
of each failing step could be read.

Every stop began the same way. A step of 2 to 4 ns held the moment where a
slow edge (a ramp, or the output of a restoring stage) crossed the threshold
of a gate with a small output. Within two or three iterations a node of that
gate left the rails by volts: a2 and k1, inside stacks whose bottom device was
gated by the rising enable2, reached -1.5 V and -1.4 V; chopb, a small
inverter after the slow chop edge, reached -9 V. Junctions then conducted, and
two iterations later every node diverged. ngspice 45 loads an OSDI device from
the last iterate, with no prediction from the stored states, so the retries at
1/8 of the step started from the diverged point. The kit's PSP103 Verilog-A
contains no $limit. itl4 at 20, 40 and 100 left the stop at 15.8952 µs.

Fixes tried, each on the timing bench at the three corners unless named:

- enable1 and enable2 moved to the top of the phi1eb and phi2eb stacks, next
  to the output, with clk and clkb at the bottom: tt and fast finish the 16
  cycles and slow stops at 64.7 µs. tran_dc then stops at 166.3 µs (tt), 64.7
  µs (slow) and 582.3 µs (fast), against 33.5, 15.9 and 332.3 µs before. The
  clockgen bench finishes at tt (0 errors) and fast (10 wrong bits, as
  before), and stops at slow at 13.7 µs, where it ran 48 cycles before. The
  cmfb bench stops earlier, at 27.4 µs (tt) and 15.6 µs (slow). This change is
  kept, because the input that switches last belongs next to the output.
- chopb sized for 100 fF, with the change above: slow stopped at 49.1 µs, in a
  ring of cn, c, cin and ci, where an iterate of c above dvdd turned on the
  pass gate of the cin latch.
- a strongarm comparator with a set-reset latch of cross-coupled inverters and
  a precharged completion node. It decided 1 to 2.6 ns after latch (the
  three-stage comparator takes 8.3 ns at tt and 5.2 ns at fast in the clockgen
  bench), but the clockgen bench gave 20 wrong bits at slow and 25 at fast.
  With inputs 1 to 20 mV apart, op and om sat at 0.63 V with 92 µA through
  both sides, because the backward formula at steps much longer than the
  regeneration time damps the growing mode. Not kept.
- with the strongarm comparator, the sinks of the five current-starved stages
  switched at their gates instead of through a series switch: fast and tt
  finished, slow stopped at 14.0 µs (chop), and the clockgen bench stopped at
  every corner.
- with the strongarm comparator, the sinks always on and the precharge pmos
  alone holding each node: tt finished, slow stopped at 55.0 µs and fast at
  15.9 µs (phi1b), and tran_dc stopped at 289.3, 55.0 and 15.9 µs.
- the sink above the switch: the node between them stood at 0.3 to 0.4 V on
  the sink in weak inversion and fell 0.9 to 4.9 V below ground as the switch
  closed.
- latches whose feedback runs through a second pass gate that opens only while
  the input pass gate is shut (cin, cn and ys), in place of keepers that the
  pass gate overdrives: the cmfb bench finished at tt (6 cycles, 0.01 %
  overshoot) and still stopped at slow (27.4 µs), but the timing bench then
  stopped at tt (21.8 µs) and slow (15.9 µs), and the clockgen bench at slow
  (87.9 µs) and fast (29.3 µs). Not kept.
- 20 fF of cparasitic on every clockgen node, as a trial and not as a wire
  load, with the strongarm comparator, the stack order and chopb at 100 fF:
  the timing bench finished at every corner, but tran_dc stopped at 142.8 µs
  (tt), 131.1 µs (slow) and 99.9 µs (fast), and the clockgen bench at tt at
  150.4 µs.

The stop of tran_dc at tt (166.282 µs, shared by the offset run of tt
sample 1, both with the clock generator of commit f47f77c) was traced the
same way on 2026-12-23. It lies 32 ns after a rising clock edge, where
enable1 leaves its restoring stage and turns phi1eb over while c and the
OTA-side choppers flip. In the first attempt (a step of 0.3 ns) the
iterates took phi1eb from 0.97 V to 0.34 V, then phi1e, behind its 300 fF
load, to 1.5 V and phi1b to -2.35 V, and within a few more iterations the
latch, enable2 and the comparator's nodes were volts outside the rails.
Every retry then failed. The node that ngspice names ("vrefp") only had the
largest error once everything had diverged. No change was made for it.

A fix at one node moves the stop to the next event that one long step crosses.
No variant of this session made the whole modulator finish its benches at the
default tolerances.

Synchronous clock generator
---------------------------

The clock generator of the entries above was replaced by a synchronous one.
Its stops came from current-starved ramps, restoring stages, keepers and the
completion-gated DAC, which put slow edges through small gates at instants
that no breakpoint marks. The master clock runs at 1.024 MHz and both of its
edges are used, so the seven events of a sample period fall on eight master
edges. A 4.096 MHz clock with rising edges alone would have put 32 edges in a
sample period.

- The first cut had eight transmission-gate flip-flops (a falling-edge
  Johnson counter, three rising-edge copies and the DOUT register) and 221
  devices. With the old three-stage comparator the clockgen bench stopped at
  tt at 29.53 µs, on a rising edge. With a StrongARM comparator the 16-cycle
  timing bench at tt took 87.6 s of CPU for 12 cycles and stopped at
  66.15 µs, on a latch edge. It spent 778 time points a sample period, 80 to
  125 at each master edge, at 8.2 ms a point.
- The rising-edge copies now come from the master latches of the counter,
  DOUT is a latch open from the fall of phi2e to the fall of phi2, and the
  early phases and the comparator clock have one driver stage each. This
  leaves 156 devices. The timing bench at tt then finished in 91.8 s
  (765 points a sample period at 6.8 ms a point), and at slow in 103.6 s.
- At slow the clockgen bench stopped during the supply ramp, at 5.38 µs,
  with the clock still stopped. The closed master loops of the counter, with
  equal inverters, and the comparator's set-reset latch resolved from their
  balance point as the supply rose. Each closed loop is now cleared while
  rstn is low, by an NMOS on each counter master and on the DOUT latch and a
  PMOS on db in the comparator.
- The clockgen bench at slow then stopped at 48.09 µs, where its comparator
  stimulus changed at the same instant as a master edge. The stimulus now
  changes a quarter of a master period after the edge. The modulator benches
  have no source with a breakpoint after the reset.

- The first offset runs with this generator (tt, slow and fast, three
  samples each) stopped twice. tt sample 2 stopped at 235.586 µs, on a rising
  master edge at which nothing else happens, and the clockgen bench with the
  old comparator had stopped the same way at 29.53 µs. In both, ngspice took
  0.1 ns and 0.2 ns after the edge's breakpoint and then failed on the next
  step of the 1 ns ramp, which crossed the clock buffer's threshold and
  turned it and every flip-flop in one Newton solve. The bench clock now has a
  corner at 45 % of each edge, just below the threshold, so the step restarts
  there (benches/clock.inc), and its waveform repeats from the middle of the
  low half, where the earlier PULSE and PWL clocks had their period boundary
  on the rising edge. fast sample 3 stopped at 249.746 µs, within 0.5 ns of
  the falling edge that raises latch. Its step was not traced.
- A trial that split each clock edge into five segments and added
  breakpoints every 0.1 ns over the 3.2 ns after each latch edge raised the
  timing bench at tt to 152.8 s of CPU, and three segments with a coarser
  grid to 134.4 s. Neither was kept. With the single corner per edge it takes
  113.5 s at tt and 127.4 s at slow (make timing, 7.1 s and 8.0 s a sample
  period with the ramp and the reset charged to the 16 periods), against a
  budget of 3 s at slow. Each of these figures was taken while eight other
  ngspice runs shared the eight cores.

Trials on the clockgen bench alone (tt, the first 40 µs) to cut the time
points at the master edges: 5 fF on every flip-flop and decoder node gave 792
points a sample period against 744, and a first clock inverter a third as
wide gave 719. Neither was kept. About 30 points of each edge are spent while
the bench's 1 ns clock ramp passes the clock buffer.

Offset at fast
--------------

With every run finishing, the clean-clone CI run of 2026-12-23 read offsets
of -2.0, 94.7 and 234.4 µV at tt, 23.1, 58.9 and 162.8 µV at slow, and
-212.7, 78.4 and 858.8 µV at fast, so the row missed at fast sample 3. The
same deck of fast sample 3 run by hand at 27 C, with the fast corner's
models and 1.32 V, read 475.3 µV. tran_dc at fast also read 719 µV of
error at +0.2 V, against 16 to 31 µV at tt and slow.

The trace used copies of the run folder of fast sample 3 from
`signoff sim signoff/thessa.toml offset --corner fast --samples 3` (same
cells, extracted core, seed and mismatch), edited and run by hand with
ngspice, with the plates, the OTA's inputs and outputs and both chopper buses
saved. The unedited copy read 858.8 µV, as in CI.

- The kit's mismatch (agauss with mm_ok) draws a number only for devices
  with mm_ok=1, so switching mismatch off in one block gives every later
  device a new draw. With mismatch off in the feedback block alone (the last
  block but the comparator) the offset was 21.5 µV; with it off everywhere,
  9.8 µV. With it off in the OTA, the sampler or the choppers, which are
  earlier in the netlist and so redraw the feedback switches, it read -107.1,
  -352.7 and -847.0 µV. The offset came from the Ch1 and Ch2 switches.
- At fast, Ch1's plates fell 216 mV as phi2e opened its 6 µm switches, to
  98 mV on the inner side, and Ch2's inner plates fell 173 mV as phi1 fell,
  to 61 mV. The pairs hold their common mode on the bottom plates and wiring
  alone (about 70 fF on Ch1, 25 fF on Ch2). There an off switch at 105 C
  leaks nanoamperes from the 0.3 V nodes (95 nA at 0 V, 5 nA at 0.1 V and
  17 pA at 0.4 V from a 6 µm by 0.35 µm switch with its other side at 0.3 V,
  by a DC sweep at ff, 105 C). The plates climbed 60 mV back while isolated.
  Ch1 and Ch2 both hang on bip and bin, between the OTA-side choppers, so
  what leaks between them and int1's summing node is not chopped. Of the
  858.8 µV, the drift of Ch1 while isolated gave 253 µV and the window from
  phi2e's rise to its fall 606 µV. In that window Ch2's inner plates sat at
  90 to 130 mV, below int1's summing node at 0.3 V, so their off switches
  drew from it; that share was not measured apart.
- First attempt: Ch1's switches 2 µm wide instead of 6, Ch2's 1 µm instead
  of 2. Ch1's plates then fell 110 mV and Ch2's 122 mV; fast samples 1, 2 and
  3 read -157.6, 158.8 and 261.3 µV.
- Second attempt, kept: the same switches and a 120 fF cap_cmim from each
  output-side plate of Ch1 and Ch2 to ground, which holds each pair's common
  mode and loads only the OTA. The plates fall about 50 mV (Ch1) and 38 mV
  (Ch2), Ch1's plate difference drifts 1.4 µV a cycle while isolated, and fast samples 1, 2
  and 3 read -153.2, 76.9 and 158.3 µV.

Supply ramp at slow
-------------------

In the clean-clone CI run of 2026-12-24 at commit 699ff54, offset at slow
sample 3 stopped at 4.537 µs, during the 10 µs supply ramp and before the
clock starts (ngspice: timestep too small). The other eight offset runs and
every other run finished. At -40 C and the ss models the subthreshold
currents of the clock generator cannot follow the ramp: rst and ckb, each
the output of an inverter whose input is held at 0 V, stayed near a seventh
of DVDD up to 0.35 V and then rose to DVDD, and the masters, slaves,
decoders and DAC gates followed within about 100 ns near 0.45 V. The stop
falls in that step.

- The same deck finished with the ramp 5 % longer or shorter, with the
  previous feedback switches, or without the hold capacitors, so the stop
  depends on where the steps fall. A PULSE source added to bound the step,
  with corners every 10 ns from 2 µs to 6 µs, did not bound it (the saved
  time points do not fall on its corners, and steps of 10 to 19 ns remained)
  and the run still stopped at 4.537 µs; with corners every 5 ns it finished,
  on steps that were no shorter.
- To count the stops, the ramp and three sample periods of the offset deck at
  slow were run by hand with 100 seeds of mismatch: 3 stopped (seeds 3, 33
  and 58), all between 4.17 µs and 4.54 µs.
- Attempt kept: the whole-modulator benches ramp the supplies over 20 µs
  (benches/modulator.inc), which halves the rate that the lagging nodes must
  follow. With the same deck, 0 of 200 seeds stopped at slow, 0 of 40 at tt
  and 0 of 40 at fast. The clockgen and cmfb benches keep their 10 µs ramp;
  each of their runs finished in CI and at the four crossings.

Mirrored core
-------------

- The first mirrored OTA placed xinp wholly in the left half and xinn in the
  right, so the input pair's centroids were 72.9 µm apart. Each half now
  holds units of both devices, and inp and inn change sides once at the axis
  (the p net on metal2, the n net bridging it on metal3). The worst coupling
  difference on the ports is 0.083 fF.
- Chopper columns made to span the full track height first made the
  couplings worse (ap-bn 1.72 fF against an-bp 0.60 fF). Block.finish read
  ``a | b - c`` as ``a | (b - c)`` and appended every net again after the
  given column order, so each cell carried a second set of columns that was
  not mirrored. With the set expression in parentheses every chopper
  coupling matched its mirror within 0.04 fF.
- Mirroring the CMFB half left the copies of the avdd and phi2b columns
  floating, because those ports had no tracks. Each now has a track to the
  axis, which joins it to its mirror copy.
- The first clean-clone CI run with the mirrored core (commit 7d633e1)
  ended SIGNOFF FAIL in its faults check: the planted cmfb_polarity patch
  no longer applied to layout/core.py, whose sink and load rows had moved.
  Every row of that run was met. The patch was made again for the new rows
  and its faulted layout checked to match its faulted netlist.

Gain-boost loop bench
---------------------

- With the OTA open as in ota_ac and cmc held, the booster loop gain read
  4.9 dB at 1 kHz (tt). The floating outputs fix the cascode current, so
  the cascode cannot move its fold node. The OTA now sits as int1 in phi2
  with 1 Gohm DC paths, and the loop gain stays at 18.8 dB or more from
  1 kHz up.
- The first deck did not save v(cmc) and v(vbcm), so its CMFB level search
  failed and the outputs settled at 0.95 V. Both are saved now.

Transfer run on the clock generator
-----------------------------------

- With the clock generator cell in the transfer run, the chopper states
  differed from those the fixed bits were made for: the generator leaves
  reset with c low, while the bits were made from a model started with c
  high. The bits are now made from c low, and model_agree starts its model
  the same way.

Offset budget
-------------

- The first run of ``make budget`` on the extracted core finished all 22
  runs, but signoff refused shares of 0.2 to 0.3 µV as "not printed in uV"
  against the offset row's 500 µV, so the target reported them as failed.
  The target now reads each sample's signed estimate from its run, and the
  offset and tran_dc benches list their microvolt figures as printed, since
  the mirrored core's offsets can stand three decades under the limit (slow
  sample 2 read 0.004 µV in CI).


Gain error at fast
------------------

tran_dc at +0.2 V read 606.9 µV of error at fast against 36.2 µV at tt
(clean-clone CI run of commit 129762d). The transfer run (analog path and
clock generator, bits from a source, 32 cycles) reproduced it on the same
netlist at ±0.2 V: -609.2 µV at +0.2 V and +609.1 µV at -0.2 V at fast,
and -35.2 µV at tt, so the estimate read 0.30 % low at fast. Its residual
at 0 V was -4.6 µV.

A copy of the fast run saved Cs1's plates and the OTA input. In gap 1 both
plates of Cs1 float, the top plate since phi1e fell and the bottom plate
since phi1 fell, on about 13 fF between them. The channel charge of the
input switches took the bottom plates down by 0.21 V on the side at 0.4 V
and 0.11 V on the side at 0.2 V, and the top plates followed to 0.09 V and
0.19 V. At fast and 105 C the top plate's off switches, to VCM and to the
OTA input, leak nanoamperes at 0.1 V, and the top plate holds the sample,
so what leaks is lost from the input. The step and the leak both grow with
the input level, which makes the error a gain error.

- A 250 fF cap_cmim from each bottom plate to ground brought the transfer
  run at +0.2 V and fast to -78.1 µV. With C2 returned at 0.4 V as well (next
  entry) it read -68.8 µV, and with 125 fF and 500 fF -66.9 µV and
  -69.1 µV. The top-plate switches at 0.5 µm in place of 0.35 µm, with
  250 fF, read -69.8 µV. 125 fF is kept, which holds the step near 20 mV.

C2 return at 0.4 V
------------------

C2 samples the OTA output at its 0.4 V common mode and returned to VCM in
phi1, so each phi1 pulled the OTA input common mode down. In the transfer
run at fast and +0.2 V the phi1 bus sat at 0.227 V against 0.304 V in phi2,
and Ch2's inner plates, isolated at the phi1 level, sat at 0.19 V through
phi2, where their off switches draw from int1's summing node. Each side of
C2 is now two halves, returned to VCM and to VREFP, as in the CMFB. The
buses then sat at 0.306 V and 0.310 V, Ch2's inner plates at 0.27 V and
Ch1's at 0.26 V (with the 250 fF hold of the entry above). On its own the
change moved the error at +0.2 V and fast from -609.2 µV to -570.3 µV.

Offset shares at fast: gate current
-----------------------------------

The offset budget at fast, on the transfer run (three draws a block, the
drawn core extracted), gave the feedback switches -7.5, 120.0 and -28.5 µV
and the OTA-side choppers 117.5, -55.8 and -20.7 µV, against -1.0, 61.8 and
-9.8 µV and -4.3, 5.9 and -17.3 µV in the whole-modulator budget at tt. Every
other block read its systematic -4.6 µV. A block's draws are the same
mismatch numbers at every corner and in every variant below that keeps the
block's devices, so the figures can be compared draw by draw.

- The same two blocks at the fast corner's models and supply but 27 C read
  0.0, 105.4 and -19.3 µV and 66.4, -28.3 and -20.7 µV, so the shares are
  not leakage, which would fall by one to two decades.
- With C2 returned at 0.4 V and the Cs1 hold, both buses moved from 0.23 V
  and 0.30 V to near 0.31 V, and the shares read -0.8, 115.1 and -23.8 µV
  and 113.7, -56.9 and -4.5 µV, so they do not come from the bus levels.
- With mismatch on the input chopper's four switches alone the first chopper
  draw read 114.0 µV, and on the output chopper's alone -4.2 µV. Compared
  with the run with no mismatch, the whole error entered while Ch1 was
  connected to the bus (gap 1 and phi2e), none while Ch1 was isolated.
- A DC operating point of one 6 µm by 0.5 µm chopper switch, on with its
  gate at the supply and both terminals at 0.3 V, draws 3.67 nA of gate
  tunnelling current at fast and 105 C, 2.23 nA at fast and 27 C, 0.29 nA at
  tt and 0.02 nA at slow, half of it out of each terminal. The share of the
  switch that is on at the bus side enters int1 unchopped, and its mismatch
  follows the corner as the offset shares do. The inner Ch1 switch adds its
  own while phi2e is high.
- The inner Ch1 and Ch2 switches were narrowed from 2 µm to 1 µm and from
  1 µm to 0.5 µm: the feedback share at fast read 10.5, 73.1 and -26.0 µV.
  At 0.5 µm and 0.3 µm, kept, it read 14.2, 51.8 and -25.1 µV, and the
  transfer run at +0.2 V and slow still settled (-4.5 µV). The draw that
  stays near -25 µV does not scale with the gate area. It is taken to be
  the channel charge that Ch2's inner switch leaves on the bus when phi1
  falls, which joins int1 when phi2 rises; this was not run apart.
- The input chopper is a drawn cell shared with the output chopper, whose
  0.49 V node needs its long, wide switches, so it was not changed here.

make robust on a loaded machine
-------------------------------

``make robust`` on the circuit of commit 124e3f9 was started on 2026-12-24
while the offset budget, the Monte Carlo and ``make agreement`` shared the
eight cores, some 19 ngspice runs at once. All nine offset runs were stopped
by the bench's 60-minute time-out after about 18 minutes of CPU each, where
a run needs about 25. signoff's time-out counts wall time, so a
whole-modulator run needs close to a core of its own. The target was not run
again in that session.

CI wall time
------------

The clean-clone CI run of commit e016db9 on 2026-12-25 took 134.1 minutes,
and the CI of that submission was stopped at its 120-minute limit. On that
day the timing bench at tt took 283.3 s of CPU on an idle machine at commit
e016db9, against 94.1 s for commit 14e3df6 on 2026-12-24, so every run took
about three times as long.

- The 13 whole-modulator runs of the rows (offset at three corners and three
  samples, tran_dc at three corners, model_agree at tt) take two waves on
  eight cores, about 48 minutes each that day. model_agree ran its block runs
  (OTA and transfer, 7.7 minutes) before its transistor run, so the second
  wave took 55 minutes. The planted faults took 28.7 minutes more: signoff
  ran the corners of each fault in turn, and cs1_value (model_sndr, whose
  transfer run holds the clock generator) and cmfb_polarity (the cmfb bench,
  which also runs it) took about 9.5 minutes a corner.
- Time points of the 16-cycle timing bench at tt: 777 a sample period, of
  which 64 at each master edge fell in the first 2 ns after it (31 while the
  bench clock's 1 ns ramp passed the clock buffer, 33 in the next
  nanosecond), and 33 in the rest of the half period. The steps were set by
  the logic's edges, not by the analog path's settling.
- The truncation tolerance of a charge in ngspice is reltol times the
  larger of the charge and chgtol. The logic's gate and junction charges are
  far below the default chgtol of 1e-14 C, so chgtol set their steps. On the
  timing bench at tt, chgtol 3e-14 took 221.4 s of CPU, 1e-13 took 175.4 s
  (443 points a sample period, 31 of them in the first 2 ns after an edge),
  and 1e-12 stopped at 40.00 µs with "timestep too small".
- A clean-clone CI run of commit f7f6d73, with chgtol 1e-13 from the start
  of every run, was ended after 24 minutes, because offset at slow sample 1
  had stopped at 8.85 µs of the supply ramp ("timestep too small"), where
  the logic leaves its balance points near 0.45 V (Supply ramp at slow).
  The same deck cut to 3 cycles stopped there again when run by hand; with
  the default chgtol until the end of the ramp and 1e-13 after it, it
  finished, and so did chgtol 3e-14 from the start.
- The whole-modulator benches (benches/modulator.inc, for tran_dc, offset,
  model_agree and timing) and the model's transfer run now pause at the end
  of the ramp (a stop breakpoint), set chgtol 1e-13 and resume. On the
  timing bench at tt this gives the same 443 points a sample period. The
  clockgen bench keeps the default, so that its decision and logic timing is
  resolved in finer steps. reltol, which also bounds each Newton solve,
  stays 1e-4.
- The cmfb bench had the same change in commit a27151e, but it starts its
  transient with the tran command of its control block, not with .tran and
  run, and there the option set while paused did not act: in the CI run of
  a27151e it took 43,851 to 45,634 time points at the three corners, against
  43,988 to 45,641 before, and read the same figures at tt and slow. It was
  returned to its earlier deck.
- model_agree now starts its transistor run before its block runs, which
  then run beside it on a second core.
- The clean-clone CI run of commit a27151e passed in 84.9 minutes. Run side
  by side after it, the timing bench at tt took 182.9 s of CPU with the
  decks of e016db9 and 115.4 s with those of a27151e. The machine's speed
  changed during the day (283.3 s for the old decks that morning), so the
  two CI times are not a measure of the change alone; the figures and run
  times are in the verification chapter (Run time).
