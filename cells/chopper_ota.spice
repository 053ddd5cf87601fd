.subckt chopper_ota ap an bp bn c cb vss

* straight
xs1 ap c bp vss sg13_lv_nmos w=6u l=0.5u   $ about 1 kohm at 0.49 V slow, keeps 10 pF below 20 ns
xs2 an c bn vss sg13_lv_nmos w=6u l=0.5u

* crossed
xs3 ap cb bn vss sg13_lv_nmos w=6u l=0.5u
xs4 an cb bp vss sg13_lv_nmos w=6u l=0.5u
.ends
