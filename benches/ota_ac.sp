ota open-loop ac response

* supplies and bias
vavdd avdd 0 {vdd}
vota avdd_ota 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
iib 0 ibias 5u
rib ibias 0 10meg

* references through 100 ohm
vvcm vcms 0 0.3
rvcm vcms vcm 100
vvrefp vrefps 0 0.5
rvrefp vrefps vrefp 100

* differential input about 0.3 V
vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac 0.5 180

* cmfb control
* For the search, ecmc closes the common-mode loop with a gain of 10, so the
* operating point needs no stepping. The ac run then holds cmc where it settled.
vcmc cmc hold 0
ecmc hold vbcm outcm 0 10
eoutcm outcm 0 poly(2) outp 0 outn 0 -0.4 0.5 0.5

xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias
xota inp inn outp outn cmc vbp vbpc vbnc vbn avdd_ota vss ota

* cmfb held in phi1, so its sense and switched capacitors all load the outputs
xcmfb outp outn cmc vbcm vcm vrefp dvdd vss vss dvdd avdd vss cmfb

* load
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(cmc) v(vbcm) i(vota) i(vavdd)

* cmfb level that puts the output common mode at 0.4 V
op
let offset = v(cmc) - v(vbcm)
alter ecmc gain = 0
alter vcmc dc = offset

op
let ota_ua = -i(vota)*1e6
let bias_ua = -i(vavdd)*1e6
let outcm_v = (v(outp) + v(outn))/2
print ota_ua bias_ua outcm_v
let cmc_v = v(cmc)
print cmc_v

ac dec 40 1 1g
let gain = db(v(outp) - v(outn))
let phase = 180/pi*cph(v(outp) - v(outn))
wrdata ota_ac.txt gain phase
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
.endc
.end
