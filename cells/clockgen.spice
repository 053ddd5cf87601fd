.subckt clockgen_flop d q qb mf mb ck ckb rst dvdd vss

* master, open while ck is low
xm1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u $ transmission gate, one gate load behind it
xm1p d ck m dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xm1n
xm2n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the slave gate
xm2p mb m dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xm3n mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u $ also drives pass gates outside
xm3p mf mb dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xm4n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u $ clocked feedback, off while the input gate is on
xm4p mf ckb m dvdd sg13_lv_pmos w=0.15u l=0.13u $ as xm4n
xm5n m rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the master in reset, also while the supply ramps

* slave, open while ck is high
xs1n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u $ transmission gate
xs1p mb ckb s dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xs1n
xs2n q s vss vss sg13_lv_nmos w=0.5u l=0.13u $ a few gate and pass-gate loads
xs2p q s dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xs3n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ also drives pass gates outside
xs3p qb q dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xs4n qb ckb s vss sg13_lv_nmos w=0.15u l=0.13u $ clocked feedback
xs4p qb ck s dvdd sg13_lv_pmos w=0.15u l=0.13u $ as xs4n

xw1 m vss cparasitic c=1f $ short local wire
xw2 s vss cparasitic c=1f $ short local wire
.ends clockgen_flop

.subckt clockgen clk rstn d db phi1 phi1b phi2 phi2b phi1e phi2e c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss

* master clock
* The 4.096 MHz clock of a plain counter would put 32 edges in every sample
* period. Both edges of a 1.024 MHz clock place the same events with 8, and
* every phase, chopper and comparator edge follows one of them by a few gate
* delays. The flops take ck and ckb from here, one inverter apart.
xcb1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u $ 16 clock gates, the second stage and wire, about 30 fF
xcb1p ckb clk dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xcb2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u $ as xcb1n
xcb2p ck ckb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos

* reset
* The counter takes reset through its first stage on the clock. Each master
* and the DOUT latch are also cleared directly, so that none has to resolve
* from the balance point while the supply ramps with the clock stopped. The
* slaves follow on the next falling edge.
xr1n rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ a few gate loads
xr1p rst rstn dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xr2n run rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ a few gate loads
xr2p run rst dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos

* johnson counter on the falling edges
* Four flops count the eight falling edges of two sample periods, and each
* output toggles once a sample period on its own edge f0 to f3.
* The master of each flop is open while the clock is high, so it takes the
* stage before it on the rising edge after that stage moved. Masters of the
* first, second and last stage give the rising edges r0, r1 and r3, and r0 is
* high in reset.
xg0n f3b run j0 vss sg13_lv_nmos w=0.3u l=0.13u $ passes the inverted last stage
xg0p f3b rst j0 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xg0n
xg0r j0 rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the input in reset
xf0 j0 f0 f0b r0b r0 ckb ck rst dvdd vss clockgen_flop
xf1 f0 f1 f1b r1 r1b ckb ck rst dvdd vss clockgen_flop
xf2 f1 f2 f2b spare2 spare2b ckb ck rst dvdd vss clockgen_flop
xf3 f2 f3 f3b r3 r3b ckb ck rst dvdd vss clockgen_flop

* phase decoding
* Each phase is the exclusive or of two counter outputs that toggle on
* different master edges, so no decoded node can glitch while rstn is high.
xp1an r1 r0 n1 vss sg13_lv_nmos w=0.3u l=0.13u $ phi1 from r0 to r1
xp1ap r1 r0b n1 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xp1an
xp1bn r1b r0b n1 vss sg13_lv_nmos w=0.3u l=0.13u $ as xp1an
xp1bp r1b r0 n1 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xp1an
xe1an f0b r0 phi1eb vss sg13_lv_nmos w=0.3u l=0.13u $ phi1e low outside r0 to f0
xe1ap f0b r0b phi1eb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xe1an
xe1bn f0 r0b phi1eb vss sg13_lv_nmos w=0.3u l=0.13u $ as xe1an
xe1bp f0 r0 phi1eb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xe1an
xlan f1 f0 latchb vss sg13_lv_nmos w=0.3u l=0.13u $ latch low outside f0 to f1
xlap f1 f0b latchb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xlan
xlbn f1b f0b latchb vss sg13_lv_nmos w=0.3u l=0.13u $ as xlan
xlbp f1b f0 latchb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xlan
xp2an r3b f1 n2 vss sg13_lv_nmos w=0.3u l=0.13u $ phi2 from f1 to r3
xp2ap r3b f1b n2 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xp2an
xp2bn r3 f1b n2 vss sg13_lv_nmos w=0.3u l=0.13u $ as xp2an
xp2bp r3 f1 n2 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xp2an
xe2an f2 f1 phi2eb vss sg13_lv_nmos w=0.3u l=0.13u $ phi2e low outside f1 to f2
xe2ap f2 f1b phi2eb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xe2an
xe2bn f2b f1b phi2eb vss sg13_lv_nmos w=0.3u l=0.13u $ as xe2an
xe2bp f2b f1 phi2eb dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xe2an

* phase drivers
xd1an phi1b n1 vss vss sg13_lv_nmos w=1u l=0.13u $ sampler pmos gates and the phi1 driver
xd1ap phi1b n1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd1bn phi1 phi1b vss vss sg13_lv_nmos w=1u l=0.13u $ about 300 fF of switch gates
xd1bp phi1 phi1b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd2an phi2b n2 vss vss sg13_lv_nmos w=1u l=0.13u $ cmfb and the phi2 driver
xd2ap phi2b n2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd2bn phi2 phi2b vss vss sg13_lv_nmos w=1u l=0.13u $ about 300 fF of switch gates
xd2bp phi2 phi2b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd3bn phi1e phi1eb vss vss sg13_lv_nmos w=1u l=0.13u $ Cs1 top-plate switches
xd3bp phi1e phi1eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd4bn phi2e phi2eb vss vss sg13_lv_nmos w=1u l=0.13u $ Ch1 and top-plate switches
xd4bp phi2e phi2eb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd5bn latch latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ comparator clock input
xd5bp latch latchb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos

* chopper states
* ci toggles on f1 as phi2 rises, while the sampling switches are open, and c
* toggles on f3, in the middle of gap 2. Each is a counter output, so c is ci
* two master periods later.
xd6an cib f1 vss vss sg13_lv_nmos w=1u l=0.13u $ input chopper gates, about 150 fF
xd6ap cib f1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd6bn ci f1b vss vss sg13_lv_nmos w=1u l=0.13u $ as xd6an
xd6bp ci f1b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd7an cb f3 vss vss sg13_lv_nmos w=1u l=0.13u $ ota chopper gates, about 150 fF
xd7ap cb f3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xd7bn c f3b vss vss sg13_lv_nmos w=1u l=0.13u $ as xd7an
xd7bp c f3b dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos

* dac gating
* d settles within a few ns of f0, a master period before phi2 rises.
xdpn phi2 d ap vss sg13_lv_nmos w=0.5u l=0.13u $ passes phi2 while d is high
xdpp phi2 db ap dvdd sg13_lv_pmos w=0.5u l=0.13u $ as xdpn
xdpr ap db vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the gate low while d is low
xdp1n dacpb ap vss vss sg13_lv_nmos w=1u l=0.13u $ dac pmos gates, about 150 fF
xdp1p dacpb ap dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xdp2n dacp dacpb vss vss sg13_lv_nmos w=1u l=0.13u $ dac nmos gates, about 150 fF
xdp2p dacp dacpb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xdnn phi2 db an vss sg13_lv_nmos w=0.5u l=0.13u $ passes phi2 while d is low
xdnp phi2 d an dvdd sg13_lv_pmos w=0.5u l=0.13u $ as xdnn
xdnr an d vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the gate low while d is high
xdn1n dacnb an vss vss sg13_lv_nmos w=1u l=0.13u $ dac pmos gates, about 150 fF
xdn1p dacnb an dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xdn2n dacn dacnb vss vss sg13_lv_nmos w=1u l=0.13u $ dac nmos gates, about 150 fF
xdn2p dacn dacnb dvdd dvdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos

* output bit
* y = c·d is latched from f2 until phi2 falls on r3, after the bit of the
* cycle has settled and before c toggles on f3.
xyan d c y vss sg13_lv_nmos w=0.3u l=0.13u $ passes d while c is high
xyap d cb y dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xyan
xybn db cb y vss sg13_lv_nmos w=0.3u l=0.13u $ passes db while c is low
xybp db c y dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xybn
xg2n y run j2 vss sg13_lv_nmos w=0.3u l=0.13u $ passes y
xg2p y rst j2 dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xg2n
xg2r j2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the output in reset
xtan r3b f2 take vss sg13_lv_nmos w=0.3u l=0.13u $ open from f2 to r3
xtap r3b f2b take dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xtan
xtbn r3 f2b take vss sg13_lv_nmos w=0.3u l=0.13u $ as xtan
xtbp r3 f2 take dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xtan
xtin takeb take vss vss sg13_lv_nmos w=0.3u l=0.13u $ four gate loads
xtip takeb take dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xo1n j2 take o vss sg13_lv_nmos w=0.3u l=0.13u $ latch input
xo1p j2 takeb o dvdd sg13_lv_pmos w=0.3u l=0.13u $ as xo1n
xo2n doutb o vss vss sg13_lv_nmos w=0.3u l=0.13u $ one output driver
xo2p doutb o dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xo3n dout doutb vss vss sg13_lv_nmos w=0.5u l=0.13u $ output pin, about 50 fF
xo3p dout doutb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xo4n dout takeb o vss sg13_lv_nmos w=0.15u l=0.13u $ clocked feedback
xo4p dout take o dvdd sg13_lv_pmos w=0.15u l=0.13u $ as xo4n
xo5n o rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the output low in reset, also while the supply ramps

* wiring
xw1 ck vss cparasitic c=10f $ runs to every flop
xw2 ckb vss cparasitic c=10f $ runs to every flop
xw3 rst vss cparasitic c=3f $ three gates
xw4 run vss cparasitic c=3f $ three gates
xw5 n1 vss cparasitic c=1f $ short local wire
xw8 n2 vss cparasitic c=1f $ short local wire
xw10 ap vss cparasitic c=1f $ short local wire
xw11 an vss cparasitic c=1f $ short local wire
xw12 y vss cparasitic c=1f $ short local wire
xw13 take vss cparasitic c=1f $ short local wire
xw14 o vss cparasitic c=1f $ short local wire
.ends clockgen
