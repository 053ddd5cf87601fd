.subckt clockgen clk rstn vbd done d phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb c cb ci cib latch dacp dacpb dacn dacnb dout dvdd vss

* inputs
xckp clkb clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ one nand input
xckn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos
xrsp rst rstn dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ four nor gates
xrsn rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ small

* mirror gate
* The bias diode alone leaves vbd at about 40 kohm, and the drains of the
* five sinks below swing by 0.6 V. Without this cap vbd moves by 20 mV at
* every edge, which changes the sink currents by a third.
xvbc vbd vss cap_cmim w=26u l=26u $ 1 pF against kicks of a few fC

* gap 2, enables phi1
* A restoring inverter after a slow ramp drives about 100 fF on purpose.
* With a few fF there, ngspice reaches the trip with a step of several ns,
* and in the cascade that follows it has flipped the comparator and the
* latches. The load makes the step shrink as soon as the output moves.
xg2p wait1 phi2b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ recharges within phi2
xg2n wait1 phi2b foot1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xg2s foot1 vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 1 uA
xg2c wait1 vss cap_cmim w=5.3u l=5.3u $ 42 fF for about 30 ns
xe1p enable1 wait1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ restoring, 100 fF load
xe1n enable1 wait1 vss vss sg13_lv_nmos w=1u l=0.13u $ restoring, 100 fF load
xe1c enable1 vss cap_cmim w=8u l=8u $ 100 fF, see above

* phi1 early
xa1p1 phi1eb clk dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ two inverters, about 10 fF
xa1p2 phi1eb enable1 dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ as xa1p1
* enable1 switches last, so it sits next to the output and a1 is held low
* by clk when phi1eb falls. With the enable at the bottom, the middle node
* stood at dvdd on its tie-off, and the solver's iterates took a2 1.5 V
* below ground as enable2 rose.
xa1n1 phi1eb enable1 a1 vss sg13_lv_nmos w=1u l=0.13u $ stacked, matches the pmos
xa1n2 a1 clk vss vss sg13_lv_nmos w=1u l=0.13u $ stacked, matches the pmos
* Every node inside a stack has a tie-off that holds it at a rail while the
* device next to it is off, so that no node floats on junctions alone.
xa1t a1 clk dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xb1p phi1e phi1eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xb1n phi1e phi1eb vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* phi1, held past phi1e
xh1p hold1 phi1eb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ phi1 rises right behind phi1e
xh1n hold1 phi1eb foot2 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xh1s foot2 vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 1 uA
xh1c hold1 vss cap_cmim w=2.5u l=2.5u $ 9 fF for about 10 ns of lead
xp1bp phi1b hold1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp1bn phi1b hold1 vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load
xp1p phi1 phi1b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp1n phi1 phi1b vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* gap 1, enables phi2
xg1p wait2 phi1b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ recharges within phi1
xg1n wait2 phi1b foot3 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xg1s foot3 vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 1 uA
xg1c wait2 vss cap_cmim w=4.5u l=4.5u $ 30 fF for about 20 ns
xe2p enable2 wait2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ restoring, 100 fF load
xe2n enable2 wait2 vss vss sg13_lv_nmos w=1u l=0.13u $ restoring, 100 fF load
xe2c enable2 vss cap_cmim w=8u l=8u $ 100 fF, as enable1

* phi2 early
xa2p1 phi2eb clkb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ two inverters, about 10 fF
xa2p2 phi2eb enable2 dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ as xa2p1
xa2n1 phi2eb enable2 a2 vss sg13_lv_nmos w=1u l=0.13u $ switches last, as xa1n1
xa2n2 a2 clkb vss vss sg13_lv_nmos w=1u l=0.13u $ stacked, matches the pmos
xa2t a2 clkb dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xb2p phi2e phi2eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xb2n phi2e phi2eb vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* phi2, held past phi2e
xh2p hold2 phi2eb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ phi2 rises right behind phi2e
xh2n hold2 phi2eb foot4 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xh2s foot4 vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 1 uA
xh2c hold2 vss cap_cmim w=2.5u l=2.5u $ 9 fF for about 10 ns of lead
xp2bp phi2b hold2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp2bn phi2b hold2 vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load
xp2p phi2 phi2b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ 300 fF load
xp2n phi2 phi2b vss vss sg13_lv_nmos w=1u l=0.13u $ 300 fF load

* comparator clock, held in reset with rstn
xlap1 latch phi1 la dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, one inverter load
xlap2 la rst dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, one inverter load
xlan1 latch phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ one inverter load
xlan2 latch rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
xlat la rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off

* chopper clock, mid gap 2
* The node falls only while phi2 is low and enable2 is high, which is gap 2.
* Its pull-up follows phi2eb rather than phi2b, so the short overlap of
* enable2 and phi2b at the end of gap 1 cannot pull it down.
xkp1 wait3 phi2eb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ recharges within phi2
xkp2 wait3 enable2 dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ holds through phi1 and gap 1
xkn1 wait3 phi2b k1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xkn2 k1 enable2 foot5 vss sg13_lv_nmos w=0.5u l=0.13u $ switch only
xkt k1 enable2 dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xks foot5 vbd vss vss sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 1 uA
xkc wait3 vss cap_cmim w=3.7u l=3.7u $ 21 fF, about half of gap 2
xcap chop wait3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ restoring, 100 fF load
xcan chop wait3 vss vss sg13_lv_nmos w=1u l=0.13u $ restoring, 100 fF load
xcac chop vss cap_cmim w=8u l=8u $ 100 fF, as enable1
xcbp chopb chop dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ one pass gate
xcbn chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u $ one pass gate

* input chopper state, open in phi2
* The latches here and below hold their node with a weak inverter that the
* pass gate overdrives. Each storage node carries 21 fF. With junctions alone,
* ngspice at default tolerances stopped at fast while the pass gate and the
* keeper fought.
xitn cin phi2 c vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xitp cin phi2b c dvdd sg13_lv_pmos w=0.5u l=0.13u $ overdrives the keeper
xiop1 ci cin ci1 dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xiop2 ci1 rst dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xion1 ci cin vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xion2 ci rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
xit ci1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xikp cin ci dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xikn cin ci vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xisc cin vss cap_cmim w=3.7u l=3.7u $ 21 fF, see above
xibp cib ci dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xibn cib ci vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* ota chopper state, open while chop is high
xctn cn chop cib vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xctp cn chopb cib dvdd sg13_lv_pmos w=0.5u l=0.13u $ overdrives the keeper
xcop1 c cn c1 dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xcop2 c1 rst dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ stacked, 150 fF load
xcon1 c cn vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xcon2 c rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
xct c1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xckkp cn c dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xckkn cn c vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xcsc cn vss cap_cmim w=3.7u l=3.7u $ 21 fF, see above
xcbbp cb c dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xcbbn cb c vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* dac gating
xdbp dbar d dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ three gate loads
xdbn dbar d vss vss sg13_lv_nmos w=0.3u l=0.13u $ small
xdpp1 dacpb phi2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpp2 dacpb done dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpp3 dacpb d dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpn1 dacpb phi2 dp1 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdpn2 dp1 done dp2 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdpn3 dp2 d vss vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdpt1 dp1 done dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xdpt3 dp1 d dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off, the nmos below passes no high level
xdpt2 dp2 d dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xdpip dacp dacpb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdpin dacp dacpb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load
xdnp1 dacnb phi2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnp2 dacnb done dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnp3 dacnb dbar dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnn1 dacnb phi2 dn1 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdnn2 dn1 done dn2 vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdnn3 dn2 dbar vss vss sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 150 fF load
xdnt1 dn1 done dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xdnt3 dn1 dbar dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off, the nmos below passes no high level
xdnt2 dn2 dbar dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u $ tie-off
xdnip dacn dacnb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ 150 fF load
xdnin dacn dacnb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 150 fF load

* output bit, xnor of c and d
xx1n y c d vss sg13_lv_nmos w=0.5u l=0.13u $ passes d while c is high
xx1p y cb d dvdd sg13_lv_pmos w=0.5u l=0.13u $ passes d while c is high
xx2n y cb dbar vss sg13_lv_nmos w=0.5u l=0.13u $ passes dbar while c is low
xx2p y c dbar dvdd sg13_lv_pmos w=0.5u l=0.13u $ passes dbar while c is low

* output register
* c toggles every cycle, so during phi1 the xnor above holds the complement
* of y of the previous cycle. One latch open in phi1e therefore carries y,
* and d cannot race it because the comparator fires only after phi1 falls.
xotn ys phi1e y vss sg13_lv_nmos w=0.5u l=0.13u $ overdrives the keeper
xotp ys phi1eb y dvdd sg13_lv_pmos w=0.5u l=0.13u $ overdrives the keeper
xrop1 dout ys ro dvdd sg13_lv_pmos w=1u l=0.13u $ stacked
xrop2 ro rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ stacked
xron1 dout ys vss vss sg13_lv_nmos w=0.3u l=0.13u $ one output load
xron2 dout rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xrot ro rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ tie-off
xrkp ys dout dvdd dvdd sg13_lv_pmos w=0.15u l=1u $ weak keeper
xrkn ys dout vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xrsc ys vss cap_cmim w=3.7u l=3.7u $ 21 fF, see above

* wiring
xw1 wait1 vss cparasitic c=2f $ short local wire
xw13 phi1eb vss cparasitic c=3f $ short local wire
xw14 phi2eb vss cparasitic c=3f $ short local wire
xw2 wait2 vss cparasitic c=2f $ short local wire
xw3 hold1 vss cparasitic c=2f $ short local wire
xw4 hold2 vss cparasitic c=2f $ short local wire
xw5 wait3 vss cparasitic c=2f $ short local wire
xw6 clkb vss cparasitic c=3f $ one gate
xw7 rst vss cparasitic c=5f $ runs to four nor gates
xw8 dbar vss cparasitic c=3f $ three gates
xw9 y vss cparasitic c=2f $ short local wire
xw10 cin vss cparasitic c=2f $ short local wire
xw11 cn vss cparasitic c=2f $ short local wire
xw12 ys vss cparasitic c=2f $ short local wire
.ends clockgen
