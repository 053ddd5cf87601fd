* sampler and feedback with their capacitors only, sizes as in cells/
.subckt sampler xp xn vip vin vop von vcm vrefp vrefn phi1 phi1b phi2 phi1e phi2e dacp dacpb dacn dacnb avdd vss
xcs1p t1p b1p cap_cmim w=28.8u l=28.8u         $ 1.25 pF
xcs1n t1n b1n cap_cmim w=28.8u l=28.8u
xc2p t2p b2p cap_cmim w=18.2u l=18.2u
xc2p2 t2p b2p2 cap_cmim w=18.2u l=18.2u
xc2n t2n b2n cap_cmim w=18.2u
+ l=18.2u
xc2n2 t2n b2n2 cap_cmim w=18.2u l=18.2u
xc3p t3p b3p cap_cmim w=9.05u l=9.05u
xc3n t3n b3n cap_cmim w=9.05u l=9.05u
xw1 vip vss cparasitic c=20f
.ends

.subckt feedback bip bin bop bon phi1 phi2e vss
xch1a h1ai h1ao cap_cmim w=57.65u l=57.65u
xch1a2 h1ai h1ao cap_cmim w=57.65u l=57.65u
xch1b h1bi h1bo cap_cmim w=57.65u l=57.65u
xch1b2 h1bi h1bo cap_cmim w=57.65u l=57.65u
xch2a h2ai h2ao cap_cmim w=36.5u l=36.5u
xch2b h2bi h2bo cap_cmim w=36.5u l=36.5u
.ends
