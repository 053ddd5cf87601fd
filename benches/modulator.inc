* whole-modulator stimulus, shared by tran_dc and offset
* the deck sets vdiff (differential input, V) and cycles (sample periods after reset)
* tramp 20 us: at slow and -40 C the clock generator's subthreshold currents
* cannot follow a 10 us ramp, so its nodes lag the supply and then snap to
* their reset states together near 0.45 V, where 3 of 100 mismatch draws of
* the ramp stopped (doc/failures.rst, Supply ramp at slow)
.param tm=976.5625n tclk={4*tm} tramp=20u tfirst={tramp + 9*tm}
.param tstop={tfirst + (cycles + 0.05)*tclk}

* reltol 1e-4: the charge-balance estimate reads microvolts, and at the default
* a node solve at 0.3 V may be off by 0.3 mV
* chgtol 1e-13 from the end of the supply ramp (the default, 1e-14, before
* it): the floor of the charge that sets each step's truncation tolerance. It
* only acts where a charge is under 0.1 pC, as on the gates and junctions of
* the logic in the first 2 ns after each master edge, where two thirds of the
* time points were spent; the Newton tolerance (reltol) is the same. The
* 16-cycle timing bench at tt took 443 time points a sample period against
* 777. With 1e-13 from the start, offset at slow sample 1 stopped in the ramp
* at 8.85 us, where the logic leaves its balance points, and 1e-12 stopped the
* timing bench at 40 us (doc/failures.rst, CI wall time). The control block
* below pauses the run at tramp to set it.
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


xdut inp inn vrefp vrefn vcm ibias clk rstn dout d avdd dvdd vss thessa
cdout dout vss 50f
cd d vss 20f

.control
set num_threads=1
* the first breakpoint of the run, deleted by its number 1 once it has paused
* the run at the end of the ramp; a run left stopped there is short of the 192
* cycles that tran_dc, offset and model_agree read, and fails (the timing
* bench has no such check)
stop when time > $&tramp
save v(xdut.phi1) v(xdut.phi2) v(xdut.c) v(d) v(dout) v(xdut.xfb.h1ai) v(xdut.xfb.h1ao)
+ v(xdut.xfb.h1bi) v(xdut.xfb.h1bo) v(xdut.xfb.h2ai) v(xdut.xfb.h2ao) v(xdut.xfb.h2bi)
+ v(xdut.xfb.h2bo) v(avdd) i(vavdd) i(vdvdd)
run
delete 1
option chgtol=1e-13
resume
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let chop = v(xdut.c)
let d = v(d)
let dout = v(dout)
let w1 = (v(xdut.xfb.h1ao) - v(xdut.xfb.h1ai)) - (v(xdut.xfb.h1bo) - v(xdut.xfb.h1bi))
settype notype phi1 phi2 chop d dout
write tran.raw phi1 phi2 chop d dout w1
let tend = time[length(time) - 1]
let tstart = tend - 192*3.90625e-6
* short runs measure from the first sample period after the reset (tfirst is 28.8 us)
if tstart < 30e-6
  let tstart = 30e-6
end
meas tran iavdd avg i(vavdd) from=$&tstart to=$&tend
meas tran idvdd avg i(vdvdd) from=$&tstart to=$&tend
let avdd_ua = abs(iavdd)*1e6
let dvdd_ua = abs(idvdd)*1e6
echo "avdd_ua = $&avdd_ua"
echo "dvdd_ua = $&dvdd_ua"

* extremes of the Ch1 and Ch2 plates over the measured cycles
let plate_min_v = 10
let plate_max_v = -10
foreach plate h1ai h1ao h1bi h1bo h2ai h2ao h2bi h2bo
  meas tran low min v(xdut.xfb.$plate) from=$&tstart to=$&tend
  meas tran high max v(xdut.xfb.$plate) from=$&tstart to=$&tend
  if low < plate_min_v
    let plate_min_v = low
  end
  if high > plate_max_v
    let plate_max_v = high
  end
end
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"
let rail = v(avdd)[length(time) - 1]
let plate_margin_mv = 1e3*min(plate_min_v, rail - plate_max_v)
echo "plate_margin_mv = $&plate_margin_mv"
.endc
