Thessa model parameters: int1 and int2 transfers on transistors
* The analog path of the modulator and its clock generator, with the
* comparator held in reset. thessa/blocks.py runs this deck with the corner's
* header and netlist included after the title, and writes decisions.inc: the
* input level, the supply ramp, the first sample period, the stop time and
* the comparator's bits d of a fixed sequence, each set a comparator decision
* time after the rise of latch.
.param tm=976.5625n tclk={4*tm}
.include decisions.inc

* as in the whole-modulator benches, whose clock generator this is, with
* chgtol 1e-13 set at the end of the ramp (benches/modulator.inc gives the reasons)
.option method=gear reltol=1e-4
.csparam tramp={tramp}
.tran 20n {tstop} 0 50n uic

* supplies and references, ramped from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvss vss 0 0
vrp vrefps 0 pwl(0 0 {tramp} 0.5)
rrp vrefps vrefp 100
vrn vrefns 0 pwl(0 0 {tramp} 0.1)
rrn vrefns vrefn 100
vcm vcms 0 pwl(0 0 {tramp} 0.3)
rcm vcms vcm 100
iib 0 ibias pwl(0 0 {tramp} 5u)
rib ibias 0 10meg

* input through its source resistance
vip inps 0 pwl(0 0 {tramp} {0.3 + vdiff/2})
rip inps inp 1k
vin inns 0 pwl(0 0 {tramp} {0.3 - vdiff/2})
rin inns inn 1k

.include $ROOT/benches/clock.inc

* the clock generator and analog path of cells/thessa.spice
xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias
xclk clk rstn d db phi1 phi1b phi2 phi2b phi1e phi2e c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss clockgen
xcin inp inn xp xn ci cib avdd vss chopper_in
xsamp xp xn vip vin vop von vcm vrefp vrefn phi1 phi1b phi2 phi1e phi2e dacp dacpb dacn dacnb
+ avdd vss sampler
xota vip vin vop von cmc vbp vbpc vbnc vbn avdd vss ota
xcmfb vop von cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss cmfb
xchi vip vin bip bin c cb vss chopper_ota
xcho vop von bop bon c cb vss chopper_ota
xfb bip bin bop bon phi1 phi2e vss feedback
cdout dout vss 50f

* comparator held in reset, as the load on the ota output
xcmp von vop vss vss dq dqb avdd vss comparator
cd d vss 20f
cdb db vss 20f

.control
set num_threads=1
* breakpoint 1 pauses the run at the end of the ramp
stop when time > $&tramp
save v(xfb.h1ai) v(xfb.h1ao) v(xfb.h1bi) v(xfb.h1bo) v(xfb.h2ai) v(xfb.h2ao) v(xfb.h2bi) v(xfb.h2bo)
+ v(xsamp.t2p) v(xsamp.b2p) v(xsamp.t2n) v(xsamp.b2n) v(xsamp.t3p) v(xsamp.b3p) v(xsamp.t3n) v(xsamp.b3n)
+ v(vop) v(von) v(vrefp) v(vrefn) v(c) v(phi1) v(phi2) v(phi1e) v(phi2e)
run
delete 1
option chgtol=1e-13
resume
let w1 = (v(xfb.h1ao) - v(xfb.h1ai)) - (v(xfb.h1bo) - v(xfb.h1bi))
let w2 = (v(xfb.h2ao) - v(xfb.h2ai)) - (v(xfb.h2bo) - v(xfb.h2bi))
let s2 = (v(xsamp.b2p) - v(xsamp.t2p)) - (v(xsamp.b2n) - v(xsamp.t2n))
let s3 = (v(xsamp.b3p) - v(xsamp.t3p)) - (v(xsamp.b3n) - v(xsamp.t3n))
let vod = v(vop) - v(von)
let vref = v(vrefp) - v(vrefn)
let chop = v(c)
let p1 = v(phi1)
let p2 = v(phi2)
let p1e = v(phi1e)
let p2e = v(phi2e)
settype notype w1 w2 s2 s3 vod vref chop p1 p2 p1e p2e
write transfer.raw w1 w2 s2 s3 vod vref chop p1 p2 p1e p2e
.endc
.end
