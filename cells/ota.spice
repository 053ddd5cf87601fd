.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss

* input pair
xtail tail vbp avdd avdd sg13_lv_pmos w=40u l=2u ng=4 $ 12 uA, four bias units
xinp foldp inp tail tail sg13_lv_pmos w=40u l=1u ng=8 $ 6 uA in weak inversion for gm and low noise
xinn foldn inn tail tail sg13_lv_pmos w=40u l=1u ng=8 $ matched to xinp

* sinks, half on cmc
xsbp foldp vbn vss vss sg13_lv_nmos w=12u l=2u $ 4.5 uA at the vbn diode density
xsbn foldn vbn vss vss sg13_lv_nmos w=12u l=2u $ 4.5 uA at the vbn diode density
xscp foldp cmc vss vss sg13_lv_nmos w=12u l=2u $ cmfb half, raising cmc lowers the output level
xscn foldn cmc vss vss sg13_lv_nmos w=12u l=2u $ cmfb half

* nmos cascodes
xncp outn vbnc foldp vss sg13_lv_nmos w=10u l=1u $ 3 uA in weak inversion, low vdsat at 0.31 V out
xncn outp vbnc foldn vss sg13_lv_nmos w=10u l=1u $ 3 uA in weak inversion, low vdsat at 0.31 V out

* pmos loads
xplp loadp vbp avdd avdd sg13_lv_pmos w=10u l=2u $ one bias unit, 3 uA
xpln loadn vbp avdd avdd sg13_lv_pmos w=10u l=2u $ one bias unit, 3 uA
xpcp outn vbpc loadp avdd sg13_lv_pmos w=10u l=1u $ cascode for output resistance
xpcn outp vbpc loadn avdd sg13_lv_pmos w=10u l=1u $ cascode for output resistance

* wire loads
xcw1 foldp vss cparasitic c=5f
xcw2 foldn vss cparasitic c=5f
xcw3 outp vss cparasitic c=5f
xcw4 outn vss cparasitic c=5f
.ends
