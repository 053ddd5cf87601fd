.subckt clockgen clk rstn vbd done d phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb c cb ci cib latch dacp dacpb dacn dacnb dout dvdd vss

* clock and reset inputs
xckp clkb clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ one nand input
xckn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos
xrsp rst rstn dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ three gate loads
xrsn rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ small

* phase 1 enable, gap 2
* Each delay stage discharges its node with 1 uA mirrored from vbd, and the
* inverter behind it restores the edge.
xg2p xg2 phi2b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ fast recharge
xg2n xg2 phi2b sg2 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xg2s sg2 vbd vss vss sg13_lv_nmos w=1u l=2u $ same as the bias diode, 1 uA
xg2c xg2 vss cap_cmim w=5.5u l=5.5u $ about 45 fF for the longer gap
xe1p en1 xg2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ restoring, mid threshold
xe1n en1 xg2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ restoring

* phase 1 early
xa1p1 phi1eb clk dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xa1p2 phi1eb en1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xa1n1 phi1eb clk a1 vss sg13_lv_nmos w=2u l=0.13u $ stacked, 300 fF load
xa1n2 a1 en1 vss vss sg13_lv_nmos w=2u l=0.13u $ stacked, 300 fF load
xb1p phi1e phi1eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xb1n phi1e phi1eb vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* phase 1 main, held past phi1e
xh1p xh1 phi1eb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ fast rise with phi1e
xh1n xh1 phi1eb sh1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xh1s sh1 vbd vss vss sg13_lv_nmos w=1u l=2u $ 1 uA
xh1c xh1 vss cap_cmim w=2.5u l=2.5u $ about 10 fF, early lead
xp1bp phi1b xh1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ restoring, 300 fF load
xp1bn phi1b xh1 vss vss sg13_lv_nmos w=1u l=0.13u $ restoring, 300 fF load
xp1p phi1 phi1b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp1n phi1 phi1b vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* phase 2 enable, gap 1
xg1p xg1 phi1b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ fast recharge
xg1n xg1 phi1b sg1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xg1s sg1 vbd vss vss sg13_lv_nmos w=1u l=2u $ 1 uA
xg1c xg1 vss cap_cmim w=3.5u l=3.5u $ about 18 fF
xe2p en2 xg1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ restoring
xe2n en2 xg1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ restoring

* phase 2 early
xa2p1 phi2eb clkb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xa2p2 phi2eb en2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xa2n1 phi2eb clkb a2 vss sg13_lv_nmos w=2u l=0.13u $ stacked, 300 fF load
xa2n2 a2 en2 vss vss sg13_lv_nmos w=2u l=0.13u $ stacked, 300 fF load
xb2p phi2e phi2eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xb2n phi2e phi2eb vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* phase 2 main, held past phi2e
xh2p xh2 phi2eb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ fast rise with phi2e
xh2n xh2 phi2eb sh2 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xh2s sh2 vbd vss vss sg13_lv_nmos w=1u l=2u $ 1 uA
xh2c xh2 vss cap_cmim w=2.5u l=2.5u $ about 10 fF, early lead
xp2bp phi2b xh2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ restoring, 300 fF load
xp2bn phi2b xh2 vss vss sg13_lv_nmos w=1u l=0.13u $ restoring, 300 fF load
xp2p phi2 phi2b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp2n phi2 phi2b vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* comparator clock
xlap latch phi1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ one inverter load
xlan latch phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos

* chopper clock, mid gap 2
* The node discharges only while phi2 is low and en2 is high, that is in
* gap 2, and recharges when phi1 rises, so cclk falls long before ci moves.
xkp1 xk phi2b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ fast recharge
xkp2 xk en2 dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ fast recharge
xkn1 xk phi2b sk1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xkn2 sk1 en2 sk2 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xks sk2 vbd vss vss sg13_lv_nmos w=1u l=2u $ 1 uA
xkc xk vss cap_cmim w=3u l=3u $ about 14 fF, near the middle of gap 2
xcap cclk xk dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ restoring
xcan cclk xk vss vss sg13_lv_nmos w=0.5u l=0.13u $ restoring
xcbp cclkb cclk dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ two gate loads
xcbn cclkb cclk vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos

* input chopper state, latch open in phi2
* Both registers below keep their state with weak feedback inverters that the
* pass gates overdrive.
xitn ni c phi2 vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xitp ni c phi2b dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xiop1 ci ni io dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xiop2 io rst dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xion1 ci ni vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xion2 ci rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
xikp ni ci dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xikn ni ci vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xibp cib ci dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xibn cib ci vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* ota chopper state, register on the rise of cclk
xmtn nm ci cclkb vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xmtp nm ci cclk dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xmip nmb nm dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ internal
xmin nmb nm vss vss sg13_lv_nmos w=0.3u l=0.13u $ internal
xmkp nm nmb dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xmkn nm nmb vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xstn ns nmb cclk vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xstp ns nmb cclkb dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xsop1 c ns so dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xsop2 so rst dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xson1 c ns vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xson2 c rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
xskp ns c dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xskn ns c vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xcop cb c dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xcon cb c vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* dac gating
xdbp dbar d dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ three gate loads
xdbn dbar d vss vss sg13_lv_nmos w=0.3u l=0.13u $ small
xdpp1 dacpb phi2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpp2 dacpb done dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpp3 dacpb d dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpn1 dacpb phi2 dp1 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdpn2 dp1 done dp2 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three
xdpn3 dp2 d vss vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three
xdpip dacp dacpb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpin dacp dacpb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xdnp1 dacnb phi2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnp2 dacnb done dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnp3 dacnb dbar dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnn1 dacnb phi2 dn1 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdnn2 dn1 done dn2 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three
xdnn3 dn2 dbar vss vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three
xdnip dacn dacnb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnin dacn dacnb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* output bit, xnor of c and d
xx1n y d c vss sg13_lv_nmos w=0.5u l=0.13u $ passes d when c is high
xx1p y d cb dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xx2n y dbar cb vss sg13_lv_nmos w=0.5u l=0.13u $ passes dbar when c is low
xx2p y dbar c dvdd sg13_lv_pmos w=0.5u l=0.13u $ same

* output register on the fall of phi2
* Both phases of phi2 clock it directly. Their skew is harmless because y is
* still at both edges of phi2.
xotn no y phi2 vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xotp no y phi2b dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xoip nob no dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ internal
xoin nob no vss vss sg13_lv_nmos w=0.3u l=0.13u $ internal
xokp no nob dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xokn no nob vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xrtn nr nob phi2b vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xrtp nr nob phi2 dvdd sg13_lv_pmos w=0.5u l=0.13u $ same
xrop1 dout nr ro dvdd sg13_lv_pmos w=1u l=0.13u $ stacked
xrop2 ro rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ stacked
xron1 dout nr vss vss sg13_lv_nmos w=0.3u l=0.13u $ one output load
xron2 dout rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xrkp nr dout dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xrkn nr dout vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper

* wiring
xcw1 xg1 vss cparasitic c=2f
xcw2 xg2 vss cparasitic c=2f
xcw3 xh1 vss cparasitic c=2f
xcw4 xh2 vss cparasitic c=2f
xcw5 xk vss cparasitic c=2f
xcw6 en1 vss cparasitic c=3f
xcw7 en2 vss cparasitic c=5f
xcw8 clkb vss cparasitic c=3f
xcw9 cclk vss cparasitic c=3f
xcw10 cclkb vss cparasitic c=3f
xcw11 rst vss cparasitic c=5f
xcw12 dbar vss cparasitic c=3f
xcw13 y vss cparasitic c=2f
.ends clockgen
