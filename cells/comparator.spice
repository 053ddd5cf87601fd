.subckt comparator inp inn latch d db done avdd vss

* clock
xlbp latchb latch avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ drives the tail and four resets
xlbn latchb latch vss vss sg13_lv_nmos w=0.3u l=0.13u $ half the pmos

* input stage
* The pair sits in its own well tied to the tail, so body effect takes no
* overdrive from the 0.4 V inputs at 1.08 V and -40 C.
xtail tail latchb avdd avdd sg13_lv_pmos w=0.3u l=1u $ a few uA, so the pair stays in weak inversion
xrt tail latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds the tail low in reset
xinp sp inp tail tail sg13_lv_pmos w=4u l=0.5u $ weak inversion for gain
xinn sn inn tail tail sg13_lv_pmos w=4u l=0.5u $ matches xinp
xrsp sp latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears sp in reset
xrsn sn latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xrsp

* second stage
xqp qp sn vss vss sg13_lv_nmos w=0.5u l=0.13u $ narrow, so qp falls over some ns and the latch starts gently
xqm qm sp vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xqp
xrqp qp latch avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ sets qp in reset
xrqm qm latch avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ matches xrqp

* latch
* op rises when inp is above inn. The input stage and the second stage each
* integrate, so the latch starts from a difference many times the input.
xlpp lp om avdd avdd sg13_lv_pmos w=1u l=0.13u $ regenerative, holds lp at avdd until om rises
xlpm lm op avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches xlpp
xlip op qp lp avdd sg13_lv_pmos w=1u l=0.13u $ charges op as qp falls
xlim om qm lm avdd sg13_lv_pmos w=1u l=0.13u $ matches xlip
xlnp op om vss vss sg13_lv_nmos w=0.5u l=0.13u $ regenerative
xlnm om op vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xlnp
xrop op latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears op in reset
xrom om latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xrop
xtlp lp om vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xtlm lm op vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off

* integration capacitors
* Each dynamic node carries 21 fF. With a few fF, ngspice at default
* tolerances stepped across the start of regeneration in one step, and the
* backward formula flipped the sign of a 1 mV decision.
xcsp sp vss cap_cmim w=3.7u l=3.7u $ 21 fF, sets the integration time
xcsn sn vss cap_cmim w=3.7u l=3.7u $ matches xcsp
xcqp qp vss cap_cmim w=3.7u l=3.7u $ 21 fF
xcqm qm vss cap_cmim w=3.7u l=3.7u $ matches xcqp
xcop op vss cap_cmim w=3.7u l=3.7u $ 21 fF
xcom om vss cap_cmim w=3.7u l=3.7u $ matches xcop

* set-reset latch
xsdp1 d1 om avdd avdd sg13_lv_pmos w=1u l=0.13u $ stacked pair
xsdp2 d db d1 avdd sg13_lv_pmos w=1u l=0.13u $ stacked pair
xsdt d1 om vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xsdn1 d om vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears d
xsdn2 d db vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d
xsbp1 db1 op avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches d side
xsbp2 db d db1 avdd sg13_lv_pmos w=1u l=0.13u $ matches d side
xsbt db1 op vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xsbn1 db op vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches d side
xsbn2 db d vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches d side

* completion
* done needs op with d, or om with db, so it rises only once d has settled.
xhp1 h1 op avdd avdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xhp2 h1 d avdd avdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xhn1 h1 op h1n vss sg13_lv_nmos w=0.3u l=0.13u $ stacked pair
xhn2 h1n d vss vss sg13_lv_nmos w=0.3u l=0.13u $ stacked pair
xht1 h1n d avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xhp3 h2 om avdd avdd sg13_lv_pmos w=0.3u l=0.13u $ matches h1
xhp4 h2 db avdd avdd sg13_lv_pmos w=0.3u l=0.13u $ matches h1
xhn3 h2 om h2n vss sg13_lv_nmos w=0.3u l=0.13u $ matches h1
xhn4 h2n db vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches h1
xht2 h2n db avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xdp1 done h1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ drives the dac gates
xdp2 done h2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ drives the dac gates
xdn1 done h1 dn1 vss sg13_lv_nmos w=0.5u l=0.13u $ stacked pair
xdn2 dn1 h2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ stacked pair
xdt1 dn1 h2 avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off

* wiring
xcwd d vss cparasitic c=5f $ runs to clockgen
xcwdb db vss cparasitic c=5f $ matches d
xcwdn done vss cparasitic c=5f $ runs to clockgen
xcwt tail vss cparasitic c=5f $ well and tail wire
xcwsp sp vss cparasitic c=2f $ short local wire
xcwsn sn vss cparasitic c=2f $ matches sp
xcwqp qp vss cparasitic c=2f $ short local wire
xcwqm qm vss cparasitic c=2f $ matches qp
xcwop op vss cparasitic c=2f $ short local wire
xcwom om vss cparasitic c=2f $ matches op
.ends comparator
