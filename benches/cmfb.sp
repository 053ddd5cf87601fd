cmfb start-up and common-mode step
.param tclk=3.90625u
.param tstep={36*tclk + tclk/4}

* supplies and bias
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vvss vss 0 0
iib 0 ibias 5u
rib ibias 0 10meg

* clock and reset
vclk clks 0 pulse(0 {dvdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 0 12u 0 12.002u {dvdd})
rrst rsts rstn 1k

* references, both stepped by 50 mV
vvcm vcms 0 pwl(0 0.3 {tstep} 0.3 {tstep+100n} 0.35)
rvcm vcms vcm 100
cvcm vcm 0 10p
vvrefp vrefps 0 pwl(0 0.5 {tstep} 0.5 {tstep+100n} 0.55)
rvrefp vrefps vrefp 100
cvrefp vrefp 0 10p

xbias ibias vbp vbpc vbnc vbn vbcm vbd avdd vss bias
xclk clk rstn vbd dvdd dvdd phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss clockgen
xota inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss ota
xcmfb outp outn cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss cmfb

* integrator around the ota, inputs reset to vcm in phi1
cfp outp inn 2p
cfn outn inp 2p
csp inp vcm 1.25p
csn inn vcm 1.25p
xrsp inp phi1 vcm vss sg13_lv_nmos w=1u l=0.5u
xrsn inn phi1 vcm vss sg13_lv_nmos w=1u l=0.5u
clp outp 0 1p
cln outn 0 1p

* switch gate loads
xl1 phi1 vss cparasitic c=300f
xl2 phi1b vss cparasitic c=300f
xl3 phi2 vss cparasitic c=300f
xl4 phi2b vss cparasitic c=300f

.option method=gear
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vrefp)
tran 10n 250u 0 uic

let tclk = 3.90625e-6
let tramp = 10e-6
let tstep = 36*tclk + tclk/4
let outcm = (v(outp) + v(outn))/2
let ref = (v(vcm) + v(vrefp))/2

* common mode at the end of every phase, phi1 then phi2
let samples = 128
let level = vector(samples)
let target = vector(samples)
let when = vector(samples)
let n = 0
while n < samples
  let ts = (n + 1)*tclk/2 - 50n
  meas tran cm_n find outcm at=$&ts
  meas tran ref_n find ref at=$&ts
  let level[n] = cm_n
  let target[n] = ref_n
  let when[n] = ts
  let n = n + 1
end

* start-up, to the last sample before the step outside 10 mV
let last_out = tramp
let n = 0
while n < samples
  if when[n] > tramp
    if when[n] < tstep
      if abs(level[n] - target[n]) > 10m
        let last_out = when[n]
      end
    end
  end
  let n = n + 1
end
let settle_cycles = ceil((last_out - tramp)/tclk)

* step, overshoot beyond the level each phase settles to
let final1 = level[samples - 2]
let final2 = level[samples - 1]
let before = level[floor(tstep/(tclk/2)) - 1]
let change = final2 - before
let peak = 0
let n = 0
while n < samples
  if when[n] > tstep
    let over = level[n] - final2
    if n % 2 = 0
      let over = level[n] - final1
    end
    if over > peak
      let peak = over
    end
  end
  let n = n + 1
end
let overshoot_pct = 100*peak/change
let step_mv = 1e3*change

* output common-mode error before the step, worse of the two phases
let error1 = abs(level[70] - target[70])
let error2 = abs(level[71] - target[71])
let offset_mv = 1e3*max(error1, error2)
print settle_cycles overshoot_pct step_mv offset_mv
.endc
.end
