.subckt bias ibias vbp vbpc vbnc vbn vbcm vbd avdd vss

* reference
xref ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 uA at 1 uA/um, the density of the delay mirrors
xmp vbp ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 $ 3 uA, one pmos unit
xmpc vbpc ibias vss vss sg13_lv_nmos w=1u l=2u $ 1 uA

* pmos gates
xdp vbp vbp avdd avdd sg13_lv_pmos w=6u l=2u $ unit of the ota tail and loads, 3 uA at 0.5 uA/um
xdpc vbpc vbpc avdd avdd sg13_lv_pmos w=0.15u l=1.5u $ dense, so the loads keep about 0.25 V across them
xsn vbn vbp avdd avdd sg13_lv_pmos w=6u l=2u $ one unit, 3 uA
xsnc cas vbp avdd avdd sg13_lv_pmos w=2u l=2u $ 1 uA
xsd vbd vbp avdd avdd sg13_lv_pmos w=2u l=2u $ 1 uA

* nmos gates
xdn vbn vbn vss vss sg13_lv_nmos w=1.5u l=2u ng=2 $ 2 uA/um, the density of the ota sinks
xdnc cas cas vss vss sg13_lv_nmos w=0.15u l=1.5u $ dense, one cascode gate above the fold level

* fold level for the cascode boosters
xfc avdd cas vbnc vss sg13_lv_nmos w=2u l=1u $ follower at the ota cascode density, 0.5 uA/um
xfs vbnc vbn vss vss sg13_lv_nmos w=0.5u l=2u $ 1 uA at the sink density
xdd vbd vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the delay-stage mirror, 1 uA

* cmfb level, quarter replica of one fold node
* vbcm is the cmc level at which a fold node balances, so its error is the output
* common-mode error. The replica keeps the ota's drain levels to follow it over corners.
xrl rl vbp avdd avdd sg13_lv_pmos w=6u l=2u $ one unit, a quarter of half the tail plus a load
xrlc vbcm vbpc rl avdd sg13_lv_pmos w=3u l=1u $ load cascode, so rl sits as the ota loads do
xrc vbcm cas rf vss sg13_lv_nmos w=6u l=1u $ cascode at the ota density, puts rf at the fold level
xrb rf vbn vss vss sg13_lv_nmos w=0.75u l=2u $ quarter of the vbn half sink
xrm rf vbcm vss vss sg13_lv_nmos w=0.75u l=2u $ quarter of the cmc half sink
.ends
