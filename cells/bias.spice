.subckt bias ibias vbp vbpc vbnc vbn vbcm vbd avdd vss

* reference
xref ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 1 uA per 1 um finger, as the delay mirrors
xmp vbp ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 $ 3 uA into the pmos diode
xmpc vbpc ibias vss vss sg13_lv_nmos w=1u l=2u $ 1 uA

* pmos gates
xdp vbp vbp avdd avdd sg13_lv_pmos w=10u l=2u $ unit of the ota tail and loads, 0.3 uA/um
xdpc vbpc vbpc avdd avdd sg13_lv_pmos w=0.3u l=0.5u $ strong inversion leaves 0.2 V across the loads
xsn vbn vbp avdd avdd sg13_lv_pmos w=5u l=2u $ 1.5 uA
xsnc vbnc vbp avdd avdd sg13_lv_pmos w=3.3u l=2u $ 1 uA
xsd vbd vbp avdd avdd sg13_lv_pmos w=3.3u l=2u $ 1 uA
xscm vbcm vbp avdd avdd sg13_lv_pmos w=5u l=2u $ 1.5 uA

* nmos gates
xdn vbn vbn vss vss sg13_lv_nmos w=4u l=2u $ same density as the ota sinks
xdnc vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=0.5u $ short channel tracks the cascode, fold node near 0.14 V
xdd vbd vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the delay-stage mirror
xdcm vbcm vbcm vss vss sg13_lv_nmos w=4u l=2u $ replica of vbn, kept apart from the sampling kicks
.ends
