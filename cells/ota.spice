.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss

* input pair
xtail tail vbp avdd avdd sg13_lv_pmos w=36u l=2u ng=6 $ six bias units, 18 uA
xinp foldp inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 $ 9 uA in weak inversion, short for gm over input capacitance
xinn foldn inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8 $ matched to xinp

* sinks
xsbp foldp vbn vss vss sg13_lv_nmos w=3u l=2u ng=4 $ 6 uA at the vbn diode density, dense for low gm
xsbn foldn vbn vss vss sg13_lv_nmos w=3u l=2u ng=4 $ as xsbp
xscp foldp cmc vss vss sg13_lv_nmos w=3u l=2u ng=4 $ cmfb half, raising cmc lowers the output level
xscn foldn cmc vss vss sg13_lv_nmos w=3u l=2u ng=4 $ as xscp

* nmos cascodes, gain boosted
* The fold nodes sit near 0.2 V, where a plain cascode gains only about 20, so
* each cascode gate is driven by a small amplifier that holds its fold node at vbnc.
xncp outn gbp foldp vss sg13_lv_nmos w=6u l=1u $ 3 uA in weak inversion, low vdsat at 0.31 V out
xncn outp gbn foldn vss sg13_lv_nmos w=6u l=1u $ as xncp

* booster of foldp
xbtp btp vbp avdd avdd sg13_lv_pmos w=2u l=2u $ 1 uA, a third of a bias unit
xbrp bdp vbnc btp btp sg13_lv_pmos w=1u l=2u $ pmos input for the 0.2 V fold level, long for headroom to gbp
xbfp gbp foldp btp btp sg13_lv_pmos w=1u l=2u $ matched to xbrp
xbdp bdp bdp vss vss sg13_lv_nmos w=1u l=2u $ mirror load
xbop gbp bdp vss vss sg13_lv_nmos w=1u l=2u $ matched to xbdp

* booster of foldn
xbtn btn vbp avdd avdd sg13_lv_pmos w=2u l=2u $ as xbtp
xbrn bdn vbnc btn btn sg13_lv_pmos w=1u l=2u $ as xbrp
xbfn gbn foldn btn btn sg13_lv_pmos w=1u l=2u $ as xbfp
xbdn bdn bdn vss vss sg13_lv_nmos w=1u l=2u $ as xbdp
xbon gbn bdn vss vss sg13_lv_nmos w=1u l=2u $ as xbop

* fold clamps
* The sinks carry 12 uA against the 18 uA tail, so a phase step that steers the
* pair fully cuts one cascode off. Its fold node then ran up to the tail with the
* input device in triode, and ngspice stopped on NaN there. The clamps hold it
* below about 0.65 V and leak at most 45 nA at the 0.2 V fold level.
xclp foldp foldp vss vss sg13_lv_nmos w=0.5u l=0.13u $ short for its high threshold, 6 uA at 0.66 V slow
xcln foldn foldn vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xclp

* pmos loads
xplp loadp vbp avdd avdd sg13_lv_pmos w=6u l=2u $ one bias unit, 3 uA
xpln loadn vbp avdd avdd sg13_lv_pmos w=6u l=2u $ as xplp
xpcp outn vbpc loadp avdd sg13_lv_pmos w=12u l=1u $ cascode, wide for a small vsg under the 0.49 V output
xpcn outp vbpc loadn avdd sg13_lv_pmos w=12u l=1u $ as xpcp
.ends
