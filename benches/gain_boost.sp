gain-boost loop stability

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
vvbus vbus 0 0.2

* booster reference, swept in ac and stepped by 2 mV in tran
* The loops close inside the cell, so no probe can break them. Each booster is
* driven instead as the follower it is, from vbnc to its fold node, and its loop
* gain is H/(1 - H). That holds while the booster tail keeps the paths from both
* inputs equal, and the small step keeps the tran linear.
xbias ibias vbp vbpc vbnc_bias vbn vbcm avdd vss bias
vboost vbnc vbnc_bias dc 0 ac 1 pulse(0 2m 1u 1n 1n 10u 20u)

* cmfb control
* For the search, ecmc closes the common-mode loop with a gain of 10, so the
* operating point needs no stepping. The ac and tran runs then hold cmc where it settled.
vcmc cmc hold 0
ecmc hold vbcm outcm 0 10
eoutcm outcm 0 poly(2) outp 0 outn 0 -0.4 0.5 0.5

xota inp inn outp outn cmc vbp vbpc vbnc vbn avdd_ota vss ota

* cmfb held in phi1, so its sense and switched capacitors all load the outputs
xcmfb outp outn cmc vbcm vcm vrefp dvdd vss vss dvdd avdd vss cmfb

* int1 in phi2, cs1 bottom plates held at vcm
* The 1 Gohm paths set the input bus at 0.3 V and hold the differential output
* against mismatch. Their corner of 16 Hz lies far below any figure read here.
ch1p outp inn 10p
ch1n outn inp 10p
cs1p inp vcm 1.25p
cs1n inn vcm 1.25p
rfp outp inn 1g
rfn outn inp 1g
rbp inp vbus 1g
rbn inn vbus 1g

* load
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(cmc) v(vbcm) v(vbnc) v(xota.foldp) v(xota.foldn) v(xota.gbp) v(xota.gbn) v(outp) v(outn) v(inp) v(inn)

* cmfb level that puts the output common mode at 0.4 V
op
let offset = v(cmc) - v(vbcm)
alter ecmc gain = 0
alter vcmc dc = offset

op
let foldp_v = v(xota.foldp)
let foldn_v = v(xota.foldn)
let inp_v = v(inp)
let outcm_v = (v(outp) + v(outn))/2
print foldp_v foldn_v inp_v outcm_v

* loop gain of each booster from its closed-loop follower response
ac dec 40 1k 1g
let hp = v(xota.foldp)/v(vbnc)
let hn = v(xota.foldn)/v(vbnc)
let loop_p = db(hp/(1 - hp))
let loop_n = db(hn/(1 - hn))
let phase_p = 180/pi*cph(hp/(1 - hp))
let phase_n = 180/pi*cph(hn/(1 - hn))
let follow_p = db(hp)
let follow_n = db(hn)
wrdata gain_boost_ac.txt loop_p phase_p loop_n phase_n
meas ac loop_p_db find loop_p at=100k
meas ac loop_n_db find loop_n at=100k
meas ac ugf_p_hz when loop_p=0 fall=last
meas ac ugf_n_hz when loop_n=0 fall=last
meas ac phase_ugf_p find phase_p at=ugf_p_hz
meas ac phase_ugf_n find phase_n at=ugf_n_hz
meas ac peak_p_db max follow_p
meas ac peak_n_db max follow_n
let pm_p_deg = 180 + phase_ugf_p
let pm_n_deg = 180 + phase_ugf_n
print pm_p_deg pm_n_deg

* step response of each fold node to the 2 mV step
tran 0.2n 3u
meas tran before_p find v(xota.foldp) at=0.99u
meas tran before_n find v(xota.foldn) at=0.99u
meas tran final_p avg v(xota.foldp) from=2.8u to=3u
meas tran final_n avg v(xota.foldn) from=2.8u to=3u
meas tran peak_p max v(xota.foldp) from=1u to=3u
meas tran peak_n max v(xota.foldn) from=1u to=3u
let overshoot_p_pct = 100*(peak_p - final_p)/(final_p - before_p)
let overshoot_n_pct = 100*(peak_n - final_n)/(final_n - before_n)
let step_p_mv = 1e3*(final_p - before_p)
let step_n_mv = 1e3*(final_n - before_n)
print overshoot_p_pct overshoot_n_pct step_p_mv step_n_mv
wrdata gain_boost_tran.txt v(xota.foldp) v(xota.gbp) v(xota.foldn) v(xota.gbn)
.endc
.end
