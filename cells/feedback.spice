.subckt feedback bip bin bop bon phi1 phi2e vss

* Ch1, int1 in phi2
* its switches open on phi2e, so Ch1 is isolated before the transfer switch and every chopper edge
* The inner switches are small because the mismatch of their gate tunnelling
* current (about 1.2 nA/um2 at fast and 105 C) and of their channel charge
* enters int1 unchopped.
xs1a bip phi2e h1ai vss sg13_lv_nmos w=0.5u l=0.35u $ 0.3 V node, about 5 kohm at slow; gate current and channel charge land in int1
xs1b bon phi2e h1ao vss sg13_lv_nmos w=2u l=0.5u   $ 0.49 V node at slow needs the lower threshold of a longer channel, 3.9 kohm there
xch1a h1ai h1ao cap_cmim w=57.65u l=57.65u         $ two 5 pF plates, the kit's limit is 75 um, a1 = Cs1/Ch1 = 1/8
xch1a2 h1ai h1ao cap_cmim w=57.65u l=57.65u
xs1c bin phi2e h1bi vss sg13_lv_nmos w=0.5u l=0.35u
xs1d bop phi2e h1bo vss sg13_lv_nmos w=2u l=0.5u
xch1b h1bi h1bo cap_cmim w=57.65u l=57.65u
xch1b2 h1bi h1bo cap_cmim w=57.65u l=57.65u

* Ch2, int2 in phi1
xs2a bip phi1 h2ai vss sg13_lv_nmos w=0.3u l=0.35u $ 2 pF needs less; its bus-side charge joins int1 at the next phi2
xs2b bon phi1 h2ao vss sg13_lv_nmos w=1u l=0.5u
xch2a h2ai h2ao cap_cmim w=36.5u l=36.5u           $ 2 pF, a2 = C2/Ch2 = 1/2
xs2c bin phi1 h2bi vss sg13_lv_nmos w=0.3u l=0.35u
xs2d bop phi1 h2bo vss sg13_lv_nmos w=1u l=0.5u
xch2b h2bi h2bo cap_cmim w=36.5u l=36.5u

* plate wiring
xw1 h1ai vss cparasitic c=5f
xw2 h1bi vss cparasitic c=5f
xw3 h1ao vss cparasitic c=5f
xw4 h1bo vss cparasitic c=5f
xw5 h2ai vss cparasitic c=5f
xw6 h2bi vss cparasitic c=5f
xw7 h2ao vss cparasitic c=5f
xw8 h2bo vss cparasitic c=5f

* bottom plates
* The kit's cap_cmim has no parasitic of its own. The Metal5 bottom plates (minus
* pin, output side) are estimated from the kit's 7.1 aF/um2 and 27.5 aF/um with
* 0.6 um of enclosure. An isolated pair holds its common mode on them against the
* switch charge, which took Ch2's inner plates 130 mV below ground at slow.
xb1 h1ao vss cparasitic c=62f $ two 58.85 um plates
xb2 h1bo vss cparasitic c=62f
xb3 h2ao vss cparasitic c=14f $ one 37.7 um plate
xb4 h2bo vss cparasitic c=14f

* common-mode hold
* Each opening switch leaves about half its channel charge on its isolated
* plate. With 6 um switches and the bottom plates alone, Ch1's plates fell
* 216 mV and Ch2's 170 mV on isolation at fast, to 60 to 100 mV, where an off
* switch at 105 C leaks nanoamperes from the 0.3 V nodes. Both pairs hang on
* bip and bin, between the OTA-side choppers, so a mismatch in what leaks
* between them and int1's summing node is not chopped: it entered as up to
* 0.86 mV of DC input offset. A capacitor to ground on each output-side plate
* holds the pair's common mode; on the output side it only loads the OTA.
xk1 h1ao vss cap_cmim w=8.9u l=8.9u $ 120 fF, the drop on isolation is about 50 mV at fast
xk2 h1bo vss cap_cmim w=8.9u l=8.9u
xk3 h2ao vss cap_cmim w=8.9u l=8.9u $ 120 fF, about 40 mV at fast
xk4 h2bo vss cap_cmim w=8.9u l=8.9u
.ends
