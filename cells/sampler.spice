.subckt sampler xp xn vip vin vop von vcm vrefp vrefn phi1 phi1b phi2 phi1e phi2e dacp dacpb dacn dacnb avdd vss

* Cs1, input sampled in phi1 on the bottom plate
xcs1p t1p b1p cap_cmim w=28.8u l=28.8u         $ 1.25 pF, kT/C sets the noise floor
xcs1n t1n b1n cap_cmim w=28.8u l=28.8u
xi1n xp phi1 b1p vss sg13_lv_nmos w=4u l=0.5u   $ 0.1 to 0.5 V input, CMOS
xi1p xp phi1b b1p avdd sg13_lv_pmos w=4u l=0.5u
xi2n xn phi1 b1n vss sg13_lv_nmos w=4u l=0.5u
xi2p xn phi1b b1n avdd sg13_lv_pmos w=4u l=0.5u
xt1p t1p phi1e vcm vss sg13_lv_nmos w=2u l=0.35u $ top plate at 0.3 V, opens first on phi1e
xt1n t1n phi1e vcm vss sg13_lv_nmos w=2u l=0.35u
xt2p t1p phi2 vip vss sg13_lv_nmos w=2u l=0.35u  $ transfer to the OTA input
xt2n t1n phi2 vin vss sg13_lv_nmos w=2u l=0.35u

* bottom-plate hold
* In gap 1 both plates of Cs1 float, and the input switches' channel charge
* pulled them down by up to 0.2 V. The top plate then sat near 0.1 V, where its
* off switches leak nanoamperes at fast and 105 C, with the input level. Each
* bottom plate is held to ground to keep that step near 20 mV.
xh1p b1p vss cap_cmim w=9.1u l=9.1u              $ 125 fF
xh1n b1n vss cap_cmim w=9.1u l=9.1u

* DAC1 on the bottom plate in phi2, d high puts VREFP on the p side
xd1 vrefp dacp b1p vss sg13_lv_nmos w=2u l=0.5u
xd2 vrefp dacpb b1p avdd sg13_lv_pmos w=4u l=0.5u  $ PMOS carries the 0.5 V reference
xd3 vrefn dacp b1n vss sg13_lv_nmos w=2u l=0.5u   $ NMOS alone carries 0.1 V
xd4 vrefn dacn b1p vss sg13_lv_nmos w=2u l=0.5u
xd5 vrefp dacn b1n vss sg13_lv_nmos w=2u l=0.5u
xd6 vrefp dacnb b1n avdd sg13_lv_pmos w=4u l=0.5u

* C2 samples the OTA output in phi2 and returns it to the input of the same side in phi1
* this undoes the chopper flip between int1's transfer and int2's
* Each side is two halves whose bottom plates return to vcm and vrefp, so C2
* moves no common-mode charge at the OTA's 0.4 V and the phi1 bus stays at VCM.
xc2p t2p b2p cap_cmim w=18.2u l=18.2u           $ 0.5 pF, half of C2 for a2 = 1/2 on Ch2
xc2p2 t2p b2p2 cap_cmim w=18.2u l=18.2u
xc2n t2n b2n cap_cmim w=18.2u l=18.2u
xc2n2 t2n b2n2 cap_cmim w=18.2u l=18.2u
xo1 vop phi2 b2p vss sg13_lv_nmos w=1u l=0.5u    $ 0.49 V node at slow, longer channel
xo12 vop phi2 b2p2 vss sg13_lv_nmos w=1u l=0.5u
xo2 von phi2 b2n vss sg13_lv_nmos w=1u l=0.5u
xo22 von phi2 b2n2 vss sg13_lv_nmos w=1u l=0.5u
xo3 b2p phi1 vcm vss sg13_lv_nmos w=1u l=0.35u
xo32 b2p2 phi1 vrefp vss sg13_lv_nmos w=1u l=0.5u  $ 0.5 V, as the long output switches
xo4 b2n phi1 vcm vss sg13_lv_nmos w=1u l=0.35u
xo42 b2n2 phi1 vrefp vss sg13_lv_nmos w=1u l=0.5u
xo5 t2p phi2e vcm vss sg13_lv_nmos w=1u l=0.35u
xo6 t2n phi2e vcm vss sg13_lv_nmos w=1u l=0.35u
xo7 t2p phi1 vip vss sg13_lv_nmos w=1u l=0.35u
xo8 t2n phi1 vin vss sg13_lv_nmos w=1u l=0.35u

* C3, DAC level sampled in phi2, same polarity and side as C2
xc3p t3p b3p cap_cmim w=9.05u l=9.05u             $ 0.125 pF, a3 = a1 a2 = 1/16
xc3n t3n b3n cap_cmim w=9.05u l=9.05u
xr1 vrefp dacp b3p vss sg13_lv_nmos w=1u l=0.5u
xr2 vrefp dacpb b3p avdd sg13_lv_pmos w=2u l=0.5u
xr3 vrefn dacp b3n vss sg13_lv_nmos w=1u l=0.5u
xr4 vrefn dacn b3p vss sg13_lv_nmos w=1u l=0.5u
xr5 vrefp dacn b3n vss sg13_lv_nmos w=1u l=0.5u
xr6 vrefp dacnb b3n avdd sg13_lv_pmos w=2u l=0.5u
xr7 b3p phi1 vcm vss sg13_lv_nmos w=1u l=0.35u
xr8 b3n phi1 vcm vss sg13_lv_nmos w=1u l=0.35u
xr9 t3p phi2e vcm vss sg13_lv_nmos w=0.5u l=0.35u
xr10 t3n phi2e vcm vss sg13_lv_nmos w=0.5u l=0.35u
xr11 t3p phi1 vip vss sg13_lv_nmos w=0.5u l=0.35u
xr12 t3n phi1 vin vss sg13_lv_nmos w=0.5u l=0.35u

* reference decoupling
* The kit models cap_cmim up to 75 um a side, so each 10 pF is two 5 pF plates.
xdp1 vrefp vss cap_cmim w=57.65u l=57.65u         $ 10 pF holds the reference against each DAC step
xdp2 vrefp vss cap_cmim w=57.65u l=57.65u
xdn1 vrefn vss cap_cmim w=57.65u l=57.65u
xdn2 vrefn vss cap_cmim w=57.65u l=57.65u
xdc1 vcm vss cap_cmim w=57.65u l=57.65u
xdc2 vcm vss cap_cmim w=57.65u l=57.65u

* summing nodes and plates
xw1 vip vss cparasitic c=20f
xw2 vin vss cparasitic c=20f
xw3 b1p vss cparasitic c=10f
xw4 b1n vss cparasitic c=10f
xw5 vop vss cparasitic c=20f
xw6 von vss cparasitic c=20f

* bottom plates of C2 and C3
* As with Cs1 (xw3, xw4), the Metal5 bottom plate to substrate, which the kit's
* cap_cmim leaves out. Each pair floats in both gaps and holds its common mode
* on this capacitance alone.
xw7 b2p vss cparasitic c=5f $ 19.4 um plate
xw72 b2p2 vss cparasitic c=5f
xw8 b2n vss cparasitic c=5f
xw82 b2n2 vss cparasitic c=5f
xw9 b3p vss cparasitic c=2f $ 10.25 um plate
xw10 b3n vss cparasitic c=2f
.ends
