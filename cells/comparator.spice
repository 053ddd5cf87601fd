.subckt comparator inp inn latch rstn d db avdd vss

* clock
xlbp latchb latch avdd avdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xlbn latchb latch vss vss sg13_lv_nmos w=1u l=0.13u $ strong, so the tail turns on early

* input pair
* op rises when inp is above inn. Every node is cleared to vss while latch is low.
xtail tail latchb avdd avdd sg13_lv_pmos w=4u l=0.13u $ wide, so the tail is up before the pair conducts
xrt tail latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off, clears the tail
xinp sm inp tail avdd sg13_lv_pmos w=8u l=0.13u $ wide for gain before regeneration
xinn sp inn tail avdd sg13_lv_pmos w=8u l=0.13u $ matches xinp
xrsp sp latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ small, a whole reset phase to clear sp
xrsm sm latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches xrsp

* regeneration
xlpp op om sp avdd sg13_lv_pmos w=1u l=0.13u $ as wide as the nmos, so op and om stall below the buffer threshold
xlpm om op sm avdd sg13_lv_pmos w=1u l=0.13u $ matches xlpp
xlnp op om vss vss sg13_lv_nmos w=1u l=0.13u $ wider gave no speed at ss
xlnm om op vss vss sg13_lv_nmos w=1u l=0.13u $ matches xlnp
xrop op latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ small, a whole reset phase to clear op
xrom om latchb vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches xrop

* output buffers
* op and om drive only these inverters, so their load does not depend on the bit
* held in the set-reset latch.
xbpp opb op avdd avdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos, so the buffer trips above the stall
xbpn opb op vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on op
xbmp omb om avdd avdd sg13_lv_pmos w=0.6u l=0.13u $ matches opb
xbmn omb om vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches opb

* set-reset latch
* opb and omb drive the bottom of each stack, where their gate load is the same
* whichever bit is held. With them at the top, the held bit moved the threshold
* by more than 50 uV at ff.
xsdp1 d opb avdd avdd sg13_lv_pmos w=1u l=0.13u $ sets d into 25 fF
xsdp2 d db avdd avdd sg13_lv_pmos w=1u l=0.13u $ holds d
xsdn1 d db dn vss sg13_lv_nmos w=1u l=0.13u $ stacked pair
xsdn2 dn opb vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pair
xsdt dn opb avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xsbp1 db omb avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches d side
xsbp2 db d avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches d side
xsbn1 db d dbn vss sg13_lv_nmos w=1u l=0.13u $ matches d side
xsbn2 dbn omb vss vss sg13_lv_nmos w=1u l=0.13u $ matches d side
xsbt dbn omb avdd avdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xsr db rstn avdd avdd sg13_lv_pmos w=0.3u l=0.13u $ holds d low in reset, so the latch need not resolve as the supply ramps

* wiring
xcwd d vss cparasitic c=5f $ runs to clockgen
xcwdb db vss cparasitic c=5f $ matches d
xcwl latchb vss cparasitic c=2f $ runs to six gates
xcwt tail vss cparasitic c=5f $ spans the wide pair
xcwsp sp vss cparasitic c=2f $ short local wire
xcwsm sm vss cparasitic c=2f $ matches sp
xcwop op vss cparasitic c=2f $ short local wire
xcwom om vss cparasitic c=2f $ matches op
.ends comparator
