.subckt cmfb outp outn cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss

* sense
xsp outp cmc cap_cmim w=11.5u l=11.5u $ 200 fF, twice the switched capacitance per side
xsn outn cmc cap_cmim w=11.5u l=11.5u $ 200 fF

* Each side carries one capacitor charged to vcm and one to vrefp, so
* both outputs see the same charge and the average reference is 0.4 V.
xcpl tpl bpl cap_cmim w=5.7u l=5.7u $ 50 fF, vcm half of the outp side
xcph tph bph cap_cmim w=5.7u l=5.7u $ 50 fF, vrefp half of the outp side
xcnl tnl bnl cap_cmim w=5.7u l=5.7u $ 50 fF, vcm half of the outn side
xcnh tnh bnh cap_cmim w=5.7u l=5.7u $ 50 fF, vrefp half of the outn side

* sample the references in phi2
xrpl tpl phi2 vcm vss sg13_lv_nmos w=0.3u l=0.5u $ small for low injection, 0.5 V worst source
xrph tph phi2 vrefp vss sg13_lv_nmos w=0.3u l=0.5u $ small, longer than minimum for the 0.5 V level
xrnl tnl phi2 vcm vss sg13_lv_nmos w=0.3u l=0.5u $ as xrpl
xrnh tnh phi2 vrefp vss sg13_lv_nmos w=0.3u l=0.5u $ as xrph
xbpl bpl phi2 vbcm vss sg13_lv_nmos w=0.3u l=0.5u $ same as the top switch so the injection cancels
xbph bph phi2 vbcm vss sg13_lv_nmos w=0.3u l=0.5u $ same as the top switch
xbnl bnl phi2 vbcm vss sg13_lv_nmos w=0.3u l=0.5u $ same as the top switch
xbnh bnh phi2 vbcm vss sg13_lv_nmos w=0.3u l=0.5u $ same as the top switch

* share with the sense capacitors in phi1
xopl tpl phi1 outp vss sg13_lv_nmos w=0.3u l=0.5u $ output up to 0.49 V
xoph tph phi1 outp vss sg13_lv_nmos w=0.3u l=0.5u $ output up to 0.49 V
xonl tnl phi1 outn vss sg13_lv_nmos w=0.3u l=0.5u $ output up to 0.49 V
xonh tnh phi1 outn vss sg13_lv_nmos w=0.3u l=0.5u $ output up to 0.49 V
xcpl2 bpl phi1 cmc vss sg13_lv_nmos w=0.3u l=0.5u $ same as the output switch
xcph2 bph phi1 cmc vss sg13_lv_nmos w=0.3u l=0.5u $ same as the output switch
xcnl2 bnl phi1 cmc vss sg13_lv_nmos w=0.3u l=0.5u $ same as the output switch
xcnh2 bnh phi1 cmc vss sg13_lv_nmos w=0.3u l=0.5u $ same as the output switch

* wire loads
xcw1 cmc vss cparasitic c=5f
.ends
