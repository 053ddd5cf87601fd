.subckt chopper_in inp inn outp outn ci cib avdd vss

* straight
xn1 inp ci outp vss sg13_lv_nmos w=4u l=0.5u   $ long enough for the low threshold, wide for < 20 kohm at 0.5 V slow
xp1 inp cib outp avdd sg13_lv_pmos w=4u l=0.5u  $ carries the upper end of the 0.1 to 0.5 V range
xn2 inn ci outn vss sg13_lv_nmos w=4u l=0.5u
xp2 inn cib outn avdd sg13_lv_pmos w=4u l=0.5u

* crossed
xn3 inp cib outn vss sg13_lv_nmos w=4u l=0.5u
xp3 inp ci outn avdd sg13_lv_pmos w=4u l=0.5u
xn4 inn cib outp vss sg13_lv_nmos w=4u l=0.5u
xp4 inn ci outp avdd sg13_lv_pmos w=4u l=0.5u
.ends
