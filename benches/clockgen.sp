clockgen and comparator timing
.param tm=976.5625n tclk={4*tm} tramp=10u
.param tfirst={tramp + 9*tm} tinput={tfirst - 1.75*tm}

* comparator input by cycle, repeated every 12 cycles
.param x0=100u x1=-100u x2=1m x3=-1m x4=0.2 x5=-100u
.param x6=-0.2 x7=100u x8=1m x9=-100u x10=100u x11=-1m

* supplies
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvss vss 0 0

.include $ROOT/benches/clock.inc


* comparator input, changed in phi2 between master edges, well before the decision
vinp inps 0 pwl(0 {0.4 + x0/2} {tinput + 10n} {0.4 + x0/2}
+ {tinput + 1*tclk} {0.4 + x0/2} {tinput + 1*tclk + 10n} {0.4 + x1/2}
+ {tinput + 2*tclk} {0.4 + x1/2} {tinput + 2*tclk + 10n} {0.4 + x2/2}
+ {tinput + 3*tclk} {0.4 + x2/2} {tinput + 3*tclk + 10n} {0.4 + x3/2}
+ {tinput + 4*tclk} {0.4 + x3/2} {tinput + 4*tclk + 10n} {0.4 + x4/2}
+ {tinput + 5*tclk} {0.4 + x4/2} {tinput + 5*tclk + 10n} {0.4 + x5/2}
+ {tinput + 6*tclk} {0.4 + x5/2} {tinput + 6*tclk + 10n} {0.4 + x6/2}
+ {tinput + 7*tclk} {0.4 + x6/2} {tinput + 7*tclk + 10n} {0.4 + x7/2}
+ {tinput + 8*tclk} {0.4 + x7/2} {tinput + 8*tclk + 10n} {0.4 + x8/2}
+ {tinput + 9*tclk} {0.4 + x8/2} {tinput + 9*tclk + 10n} {0.4 + x9/2}
+ {tinput + 10*tclk} {0.4 + x9/2} {tinput + 10*tclk + 10n} {0.4 + x10/2}
+ {tinput + 11*tclk} {0.4 + x10/2} {tinput + 11*tclk + 10n} {0.4 + x11/2}
+ {tinput + 12*tclk} {0.4 + x11/2} {tinput + 12*tclk + 10n} {0.4 + x0/2}) r={tinput + 10n}
vinn inns 0 pwl(0 {0.4 - x0/2} {tinput + 10n} {0.4 - x0/2}
+ {tinput + 1*tclk} {0.4 - x0/2} {tinput + 1*tclk + 10n} {0.4 - x1/2}
+ {tinput + 2*tclk} {0.4 - x1/2} {tinput + 2*tclk + 10n} {0.4 - x2/2}
+ {tinput + 3*tclk} {0.4 - x2/2} {tinput + 3*tclk + 10n} {0.4 - x3/2}
+ {tinput + 4*tclk} {0.4 - x3/2} {tinput + 4*tclk + 10n} {0.4 - x4/2}
+ {tinput + 5*tclk} {0.4 - x4/2} {tinput + 5*tclk + 10n} {0.4 - x5/2}
+ {tinput + 6*tclk} {0.4 - x5/2} {tinput + 6*tclk + 10n} {0.4 - x6/2}
+ {tinput + 7*tclk} {0.4 - x6/2} {tinput + 7*tclk + 10n} {0.4 - x7/2}
+ {tinput + 8*tclk} {0.4 - x7/2} {tinput + 8*tclk + 10n} {0.4 - x8/2}
+ {tinput + 9*tclk} {0.4 - x8/2} {tinput + 9*tclk + 10n} {0.4 - x9/2}
+ {tinput + 10*tclk} {0.4 - x9/2} {tinput + 10*tclk + 10n} {0.4 - x10/2}
+ {tinput + 11*tclk} {0.4 - x10/2} {tinput + 11*tclk + 10n} {0.4 - x11/2}
+ {tinput + 12*tclk} {0.4 - x11/2} {tinput + 12*tclk + 10n} {0.4 - x0/2}) r={tinput + 10n}

* ota output impedance
rinp inps inp 100k
cinp inp vss 2p
rinn inns inn 100k
cinn inn vss 2p

xcmp inp inn latch rstn d db avdd vss comparator
xclk clk rstn d db phi1 phi1b phi2 phi2b phi1e phi2e c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss clockgen

* switch gate loads
xl1 phi1 vss cparasitic c=300f
xl2 phi1b vss cparasitic c=300f
xl3 phi2 vss cparasitic c=300f
xl4 phi2b vss cparasitic c=300f
xl5 phi1e vss cparasitic c=300f
xl7 phi2e vss cparasitic c=300f
xl9 c vss cparasitic c=150f
xl10 cb vss cparasitic c=150f
xl11 ci vss cparasitic c=150f
xl12 cib vss cparasitic c=150f
xl13 dacp vss cparasitic c=150f
xl14 dacpb vss cparasitic c=150f
xl15 dacn vss cparasitic c=150f
xl16 dacnb vss cparasitic c=150f
xl17 dout vss cparasitic c=50f

* reltol 1e-4 as in the whole-modulator benches, which these timing margins
* stand for. chgtol stays at its default here (1e-14, where those benches set
* 1e-13), so the decisions and the logic's edges are resolved in finer steps.
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(phi1) v(phi2) v(phi1e) v(phi2e) v(c) v(ci) v(latch) v(d) v(dout) v(dacp) v(dacn) v(dvdd) i(vavdd) i(vdvdd)
tran 1n 270u 0 50n uic

let tm = 976.5625e-9
let tclk = 4*tm
let tramp = 10e-6
let tfirst = tramp + 9*tm
let cycles = 64
let th = 0.5*v(dvdd)[length(v(dvdd)) - 1]
compose pattern values 100u (-100u) 1m (-1m) 0.2 (-100u) (-0.2) 100u 1m (-100u) 100u (-1m)

* every output low in reset, from the fifth clock period until rstn rises
let t0 = tramp + 4*tm
let t1 = tfirst - tm/4 - 10n
let reset_errors = 0
foreach node phi1 phi2 phi1e phi2e latch c ci dout dacp dacn
  meas tran high max v($node) from=$&t0 to=$&t1
  let reset_errors = reset_errors + (high gt th)
end

let gap1 = unitvec(cycles)
let gap2 = unitvec(cycles)
let early1 = unitvec(cycles)
let early2 = unitvec(cycles)
let cafter = unitvec(cycles)
let cbefore = unitvec(cycles)
let ciafter = unitvec(cycles)
let cibefore = unitvec(cycles)
let decide = unitvec(cycles)*0
let timed = 0
let bit_errors = 0
let dout_errors = 0
let dac_errors = 0
let missing = 0
let dprev = -1
let yprev = -1

* cycle n: phi1 from r0, latch at f0, phi2 from f1, c at f3, next phi1
let n = 0
while n lt cycles
  let r0 = tfirst + n*tclk
  let p1r = 0
  let e1f = 0
  let lr = 0
  let p1f = 0
  let p2r = 0
  let e2f = 0
  let p2f = 0
  let cie = 0
  let ce = 0
  let p1n = 0
  let ta = r0 - tm/4
  let tb = r0 + tm/4
  let tc = r0 + 5*tm/4
  let td = r0 + 9*tm/4
  let te = r0 + 13*tm/4
  meas tran p1r when v(phi1)=$&th rise=1 td=$&ta
  meas tran e1f when v(phi1e)=$&th fall=1 td=$&ta
  meas tran lr when v(latch)=$&th rise=1 td=$&tb
  meas tran p1f when v(phi1)=$&th fall=1 td=$&tb
  meas tran p2r when v(phi2)=$&th rise=1 td=$&tc
  meas tran cie when v(ci)=$&th cross=1 td=$&tc
  meas tran e2f when v(phi2e)=$&th fall=1 td=$&td
  meas tran p2f when v(phi2)=$&th fall=1 td=$&td
  meas tran ce when v(c)=$&th cross=1 td=$&te
  meas tran p1n when v(phi1)=$&th rise=1 td=$&te
  let missing = missing + (p1r eq 0) + (e1f eq 0) + (lr eq 0) + (p1f eq 0) + (p2r eq 0)
  let missing = missing + (cie eq 0) + (e2f eq 0) + (p2f eq 0) + (ce eq 0) + (p1n eq 0)

  let gap1[n] = p2r - p1f
  let gap2[n] = p1n - p2f
  let early1[n] = p1f - e1f
  let early2[n] = p2f - e2f
  let cafter[n] = ce - p2f
  let cbefore[n] = p1n - ce
  let ciafter[n] = cie - p1f
  let cibefore[n] = p1n - cie

  * levels in the middle of phi2
  let tmid = r0 + 9*tm/4
  meas tran dm find v(d) at=$&tmid
  meas tran cm find v(c) at=$&tmid
  meas tran om find v(dout) at=$&tmid
  meas tran pm find v(dacp) at=$&tmid
  meas tran nm find v(dacn) at=$&tmid
  let dbit = dm gt th
  let level = pattern[n - 12*floor(n/12)]
  let bit_errors = bit_errors + (dbit ne (level gt 0))
  let dac_errors = dac_errors + ((pm gt th) ne dbit) + ((nm gt th) eq dbit)
  if yprev ge 0
    let dout_errors = dout_errors + ((om gt th) ne yprev)
  end
  let yprev = (cm gt th) eq dbit

  * decision time, where the bit changes and the set-reset latch moves
  if dprev ge 0
    if dbit ne dprev
      let dx = 0
      let tl = lr - 2n
      meas tran dx when v(d)=$&th cross=1 td=$&tl
      let missing = missing + (dx eq 0)
      let decide[n] = dx - lr
      let timed = timed + 1
    end
  end
  let dprev = dbit
  let n = n + 1
end

let t0 = tfirst
let t1 = tfirst + cycles*tclk
meas tran iavdd avg i(vavdd) from=$&t0 to=$&t1
meas tran idvdd avg i(vdvdd) from=$&t0 to=$&t1

let gap1_ns = vecmin(gap1)*1e9
let gap2_ns = vecmin(gap2)*1e9
let early1_ns = vecmin(early1)*1e9
let early2_ns = vecmin(early2)*1e9
let chop_after_phi2_ns = vecmin(cafter)*1e9
let chop_before_phi1_ns = vecmin(cbefore)*1e9
let ci_after_phi1_ns = vecmin(ciafter)*1e9
let ci_before_phi1_ns = vecmin(cibefore)*1e9
let decide_ns = vecmax(decide)*1e9
let logic_errors = dac_errors + dout_errors + reset_errors
let comparator_ua = -iavdd*1e6
let dvdd_uw = -idvdd*th*2e6

* a measure that found nothing fails every figure
if missing gt 0
  let gap1_ns = 0
  let gap2_ns = 0
  let early1_ns = 0
  let early2_ns = 0
  let chop_after_phi2_ns = 0
  let chop_before_phi1_ns = 0
  let ci_after_phi1_ns = 0
  let ci_before_phi1_ns = 0
  let decide_ns = 1e3
  let bit_errors = bit_errors + missing
  let logic_errors = logic_errors + missing
end
if timed lt 10
  let decide_ns = 1e3
end
print gap1_ns gap2_ns early1_ns early2_ns
print chop_after_phi2_ns chop_before_phi1_ns ci_after_phi1_ns ci_before_phi1_ns
print decide_ns timed bit_errors logic_errors dac_errors dout_errors reset_errors
print comparator_ua dvdd_uw
.endc
.end
