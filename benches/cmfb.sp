cmfb start-up and common-mode step
.param tm=976.5625n tclk={4*tm} tramp=10u tfirst={tramp + 9*tm}
.param tstep={tfirst + 36*tclk + tm/2}

* supplies and bias
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvss vss 0 0
iib 0 ibias 5u
rib ibias 0 10meg

.include $ROOT/benches/clock.inc

* references, both stepped by 50 mV
vvcm vcms 0 pwl(0 0.3 {tstep} 0.3 {tstep+100n} 0.35)
rvcm vcms vcm 100
cvcm vcm 0 10p
vvrefp vrefps 0 pwl(0 0.5 {tstep} 0.5 {tstep+100n} 0.55)
rvrefp vrefps vrefp 100
cvrefp vrefp 0 10p

xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias
xclk clk rstn dvdd vss phi1 phi1b phi2 phi2b phi1e phi2e c cb ci cib latch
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

* reltol 1e-4, as in every long bench that runs the clock generator
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vrefp)
tran 10n 270u 0 50n uic

let tm = 976.5625e-9
let tclk = 4*tm
let tramp = 10e-6
let tfirst = tramp + 9*tm
let tstep = tfirst + 36*tclk + tm/2
let outcm = (v(outp) + v(outn))/2
let ref = (v(vcm) + v(vrefp))/2

* common mode at the end of every phase, phi1 then phi2
let samples = 128
let level = vector(samples)
let target = vector(samples)
let when = vector(samples)
let n = 0
while n < samples
  let ts = tfirst + floor(n/2)*tclk + tm - 50n
  if n % 2 = 1
    let ts = ts + 2*tm
  end
  meas tran cm_n find outcm at=$&ts
  meas tran ref_n find ref at=$&ts
  let level[n] = cm_n
  let target[n] = ref_n
  let when[n] = ts
  let n = n + 1
end

* start-up, from the first phase after reset to the last sample before the step outside 10 mV
let last_out = tfirst
let n = 0
while n < samples
  if when[n] > tfirst
    if when[n] < tstep
      if abs(level[n] - target[n]) > 10m
        let last_out = when[n]
      end
    end
  end
  let n = n + 1
end
let settle_cycles = ceil((last_out - tfirst)/tclk)

* step, overshoot beyond the level each phase settles to
let final1 = level[samples - 2]
let final2 = level[samples - 1]
let before = level[71]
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
