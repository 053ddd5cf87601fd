.subckt bias ibias vbp vbpc vbnc vbn vbcm avdd vss

* reference
xref ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 uA at 1 uA/um
xmp vbp ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 $ 3 uA, one pmos unit
xmpc vbpc ibias vss vss sg13_lv_nmos w=1u l=2u $ 1 uA

* pmos gates
xdp vbp vbp avdd avdd sg13_lv_pmos w=6u l=2u $ unit of the ota tail and loads, 3 uA at 0.5 uA/um
xdpc vbpc vbpc avdd avdd sg13_lv_pmos w=0.15u l=1.5u $ dense, so the ota loads keep about 0.3 V across them
xsn vbn vbp avdd avdd sg13_lv_pmos w=6u l=2u $ one unit, 3 uA
xsnc cas vbp avdd avdd sg13_lv_pmos w=2u l=2u $ 1 uA

* nmos gates
xdn vbn vbn vss vss sg13_lv_nmos w=1.5u l=2u ng=2 $ 2 uA/um in fingers of 0.75 um, as the ota sinks
xdnc cas cas vss vss sg13_lv_nmos w=0.15u l=1.5u $ dense, one cascode vgs above the fold level

* fold level for the ota boosters
xfc avdd cas vbnc vss sg13_lv_nmos w=2u l=1u $ follower at the ota cascode density, 0.5 uA/um
xfs vbnc vbn vss vss sg13_lv_nmos w=0.5u l=2u $ 1 uA at the sink density

* cmfb level, quarter replica of one fold node
* An error in vbcm appears one to one in the output common mode, so the replica
* repeats the ota's currents, finger widths and drain levels.
xrl rl vbp avdd avdd sg13_lv_pmos w=6u l=2u $ one unit, a quarter of half the tail plus one load
xrlc vbcm vbpc rl avdd sg13_lv_pmos w=12u l=1u $ as the ota load cascode, so rl sits where the loads do
xrc vbcm cas rf vss sg13_lv_nmos w=6u l=1u $ at the ota cascode density, puts rf at the fold level
xrb rf vbn vss vss sg13_lv_nmos w=0.75u l=2u $ one finger, a quarter of the vbn half sink
xrm rf vbcm vss vss sg13_lv_nmos w=0.75u l=2u $ one finger, a quarter of the cmc half sink
.ends
