.subckt cmfb outp outn cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss

* sense
xsp cmc outp cap_cmim w=16.3u l=16.3u $ 400 fF, twice the switched capacitance of one side
xsn cmc outn cap_cmim w=16.3u l=16.3u $ 400 fF, as xsp

* switched capacitors
* Each side carries one capacitor charged to vcm and one to vrefp, so both outputs
* see the same charge and the mean reference is 0.4 V.
xcpl tpl bpl cap_cmim w=8.1u l=8.1u $ 100 fF, vcm half of the outp side
xcph tph bph cap_cmim w=8.1u l=8.1u $ 100 fF, vrefp half of the outp side
xcnl tnl bnl cap_cmim w=8.1u l=8.1u $ 100 fF, vcm half of the outn side
xcnh tnh bnh cap_cmim w=8.1u l=8.1u $ 100 fF, vrefp half of the outn side

* references in phi2
xrpl tpl phi2 vcm vss sg13_lv_nmos w=0.15u l=0.5u $ narrowest, for the least charge on the plates
xrph tph phi2 vrefp vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xrnl tnl phi2 vcm vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xrnh tnh phi2 vrefp vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xbpl bpl phi2 vbcm vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xbph bph phi2 vbcm vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xbnl bnl phi2 vbcm vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl
xbnh bnh phi2 vbcm vss sg13_lv_nmos w=0.15u l=0.5u $ as xrpl

* outputs in phi1
xopl tpl phi1 outp vss sg13_lv_nmos w=0.15u l=0.5u $ long channel, 150 kohm at 0.55 V slow
xoph tph phi1 outp vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xonl tnl phi1 outn vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xonh tnh phi1 outn vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xcpl2 bpl phi1 cmc vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xcph2 bph phi1 cmc vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xcnl2 bnl phi1 cmc vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl
xcnh2 bnh phi1 cmc vss sg13_lv_nmos w=0.15u l=0.5u $ as xopl

* dummies on cmc
* Each takes back about the half channel that an output-phase switch leaves on
* cmc as phi1 falls, which would otherwise lift the output common mode.
xdpl cmc phi1b cmc vss sg13_lv_nmos w=0.15u l=0.25u $ half the gate area of xcpl2
xdph cmc phi1b cmc vss sg13_lv_nmos w=0.15u l=0.25u $ as xdpl
xdnl cmc phi1b cmc vss sg13_lv_nmos w=0.15u l=0.25u $ as xdpl
xdnh cmc phi1b cmc vss sg13_lv_nmos w=0.15u l=0.25u $ as xdpl
.ends
