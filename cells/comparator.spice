.subckt comparator inp inn latch d db done avdd vss

* clock
xlbp latchb latch avdd avdd sg13_lv_pmos w=1u l=0.13u $ drives tail and four reset gates
xlbn latchb latch vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos

* input stage
* The pair sits in its own well tied to the tail, so body effect takes no
* overdrive from the 0.4 V inputs at 1.08 V and -40 C.
* xinp is 0.5 % wider on purpose. With equal inputs, as at every start-up, a
* perfectly symmetric schematic sits at the metastable point for many ns,
* and ngspice fails when it finally resolves. The 0.25 mV of offset this
* costs is shaped away by the loop.
xtail tail latchb avdd avdd sg13_lv_pmos w=4u l=0.13u $ tail current sets the integration speed
xinp sp inp tail tail sg13_lv_pmos w=4.02u l=0.5u $ longer than minimum for its lower threshold, see below
xinn sn inn tail tail sg13_lv_pmos w=4u l=0.5u $ matches xinp

* regeneration
* The side with the lower gate voltage charges first and wins, so op rises
* when inp is above inn.
xlpm om op sp avdd sg13_lv_pmos w=1u l=0.13u $ regenerative gain
xlpp op om sn avdd sg13_lv_pmos w=1u l=0.13u $ matches xlpm
xlnm om op vss vss sg13_lv_nmos w=0.5u l=0.13u $ regenerative gain
xlnp op om vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xlnm

* reset
xrsp sp latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the pair drain in reset
xrsn sn latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xrsp
xrom om latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the output in reset
xrop op latchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xrom

* output buffers
xbpp opb op avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ small, equal load on both outputs
xbpn opb op vss vss sg13_lv_nmos w=0.3u l=0.13u $ small
xbmp omb om avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ matches xbpp
xbmn omb om vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xbpn

* set-reset latch
xsdp1 d opb avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ drives clockgen gates and the xnor
xsdp2 d db avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ same
xsdn1 d opb d1 vss sg13_lv_nmos w=0.6u l=0.13u $ stacked pair
xsdn2 d1 db vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked pair
xsbp1 db omb avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ matches d side
xsbp2 db d avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ same
xsbn1 db omb db1 vss sg13_lv_nmos w=0.6u l=0.13u $ stacked pair
xsbn2 db1 d vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked pair

* completion
* done waits for the latch itself (opb with db, or omb with d), so it never
* rises ahead of a changing d.
xdp1 done opb dp1 avdd sg13_lv_pmos w=0.5u l=0.13u $ stacked pair
xdp2 dp1 db avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ stacked pair
xdp3 done omb dp2 avdd sg13_lv_pmos w=0.5u l=0.13u $ stacked pair
xdp4 dp2 d avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ stacked pair
xdn1 done opb dn1 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum stack, resets in reset
xdn2 done db dn1 vss sg13_lv_nmos w=0.3u l=0.13u $ parallel with xdn1
xdn3 dn1 omb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xdn4 dn1 d vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel with xdn3

* wiring
xcwop op vss cparasitic c=2f $ short local wire
xcwom om vss cparasitic c=2f $ short local wire
xcwd d vss cparasitic c=5f $ runs to clockgen
xcwdb db vss cparasitic c=5f $ matches d
xcwdn done vss cparasitic c=5f $ runs to clockgen
* The tail floats in reset on junctions alone, and ngspice then stopped on NaN
* as phi1 rose. The pair's well and tail wire are about this much.
xcwt tail vss cparasitic c=5f $ well and tail wire
xcwsp sp vss cparasitic c=2f $ short local wire
xcwsn sn vss cparasitic c=2f $ matches sp
.ends comparator
