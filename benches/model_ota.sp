Thessa model parameters: ota open loop, static transfer, noise and slew
* thessa/blocks.py runs this deck with the corner's header and netlist
* included after the title. The operating point is found as in ota_ac.sp.

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
iib 0 ibias 5u
rib ibias 0 10meg

* references through 100 ohm
vvcm vcms 0 0.3
rvcm vcms vcm 100
vvrefp vrefps 0 0.5
rvrefp vrefps vrefp 100

* differential input about 0.3 V, with the slew step in series
vinp inpb 0 dc 0.3 ac 0.5
vstep inp inpb dc 0 pulse(-25m 25m 2u 5n 5n 4u 10u)
vinn inn 0 dc 0.3 ac 0.5 180

* cmfb control
* For the search, ecmc closes the common-mode loop with a gain of 10, so the
* operating point needs no stepping. Every later run holds cmc where it settled.
vcmc cmc hold 0
ecmc hold vbcm outcm 0 10
eoutcm outcm 0 poly(2) outp 0 outn 0 -0.4 0.5 0.5

xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias
xota inp inn outp outn cmc vbp vbpc vbnc vbn avdd vss ota
xcmfb outp outn cmc vbcm vcm vrefp dvdd vss vss dvdd avdd vss cmfb

* load
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1

* input that balances the output, with the common-mode loop closed
* With mismatch the pair's offset reaches a few mV, so this sweep spans
* +-5 mV, and the cmfb level is taken at the balanced input, not at zero,
* where the outputs sit on the rails.
op
dc vinp 0.295 0.305 1u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas dc search_v find vid when vod=0
alter vinp dc = 0.3 + search_v
let low = 0.3 + search_v - 0.4m
let high = 0.3 + search_v + 0.4m
set sweep_low = "$&low"
set sweep_high = "$&high"

* cmfb level that puts the output common mode at 0.4 V
op
let offset = v(cmc) - v(vbcm)
alter ecmc gain = 0
alter vcmc dc = offset

* static transfer with that level held
* The held sweep stays within 0.4 mV of the balance, because at the cold
* corner it jumps between solutions deep in saturation and crosses zero there.
dc vinp $sweep_low $sweep_high 1u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata static.txt vid vod
meas dc balance_v find vid when vod=0
alter vinp dc = 0.3 + balance_v

* open-loop response
ac dec 40 1 1g
let vod = v(outp) - v(outn)
wrdata ac.txt vod

* input-referred noise, differential
alter vinn ac = 0
alter vinp ac = 1
noise v(outp, outn) vinp dec 20 1k 100meg
* the spectral densities sit one plot before the integrated noise
setplot previous
wrdata noise.txt inoise_spectrum

* slew of the differential output into 2 pF each side
tran 1n 6u
let vod = v(outp) - v(outn)
wrdata slew.txt vod
.endc
.end
