clockgen and comparator timing
.param tclk=3.90625u

* supplies and bias
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vvss vss 0 0
ibd dvdd vbd 1u
xbd vbd vbd vss vss sg13_lv_nmos w=1u l=2u

* clock and reset
vclk clks 0 pulse(0 {dvdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 0 12u 0 12.002u {dvdd})
rrst rsts rstn 1k

* comparator inputs, one differential level a cycle from cycle 3
* Levels by cycle: 0.2, -0.2, 1m, -1m, 20m, -20m, -1m, 1m, 0.2 (V).
vinp inps 0 pwl(0 0.4 {3*tclk+100n} 0.4 {3*tclk+110n} 0.5 {4*tclk+100n} 0.5 {4*tclk+110n} 0.3
+ {5*tclk+100n} 0.3 {5*tclk+110n} 0.4005 {6*tclk+100n} 0.4005 {6*tclk+110n} 0.3995
+ {7*tclk+100n} 0.3995 {7*tclk+110n} 0.41 {8*tclk+100n} 0.41 {8*tclk+110n} 0.39
+ {9*tclk+100n} 0.39 {9*tclk+110n} 0.3995 {10*tclk+100n} 0.3995 {10*tclk+110n} 0.4005
+ {11*tclk+100n} 0.4005 {11*tclk+110n} 0.5)
vinn inns 0 pwl(0 0.4 {3*tclk+100n} 0.4 {3*tclk+110n} 0.3 {4*tclk+100n} 0.3 {4*tclk+110n} 0.5
+ {5*tclk+100n} 0.5 {5*tclk+110n} 0.3995 {6*tclk+100n} 0.3995 {6*tclk+110n} 0.4005
+ {7*tclk+100n} 0.4005 {7*tclk+110n} 0.39 {8*tclk+100n} 0.39 {8*tclk+110n} 0.41
+ {9*tclk+100n} 0.41 {9*tclk+110n} 0.4005 {10*tclk+100n} 0.4005 {10*tclk+110n} 0.3995
+ {11*tclk+100n} 0.3995 {11*tclk+110n} 0.3)

* ota output impedance
rinp inps inp 100k
cinp inp vss 2p
rinn inns inn 100k
cinn inn vss 2p

xcmp inp inn latch d db done avdd vss comparator
xclk clk rstn vbd done d phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss clockgen

* switch gate loads
xl1 phi1 vss cparasitic c=300f
xl2 phi1b vss cparasitic c=300f
xl3 phi2 vss cparasitic c=300f
xl4 phi2b vss cparasitic c=300f
xl5 phi1e vss cparasitic c=300f
xl6 phi1eb vss cparasitic c=300f
xl7 phi2e vss cparasitic c=300f
xl8 phi2eb vss cparasitic c=300f
xl9 c vss cparasitic c=150f
xl10 cb vss cparasitic c=150f
xl11 ci vss cparasitic c=150f
xl12 cib vss cparasitic c=150f
xl13 dacp vss cparasitic c=150f
xl14 dacpb vss cparasitic c=150f
xl15 dacn vss cparasitic c=150f
xl16 dacnb vss cparasitic c=150f
xl17 dout vss cparasitic c=20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(phi1) v(phi2) v(phi1e) v(phi2e) v(phi1b) v(phi2b) v(c) v(ci) v(latch) v(done) v(d) v(dout)
+ v(inp) v(inn) v(dacp) v(dacn) v(dvdd) i(vavdd)
tran 0.2n 47.1u 0 uic

let tclk = 3.90625e-6
meas tran supply find v(dvdd) at=40u
let th = 0.5*supply

* expected decisions of cycles 4 to 11
compose expect values 0 1 0 1 0 0 1 1

let gap1 = 1
let gap2 = 1
let early1 = 1
let early2 = 1
let cafter = 1
let cbefore = 1
let decide = 0
let kick = 0
let idle = 0
let derr = 0
let doerr = 0
let cierr = 0
let cprev = -1
let dprev = -1

let k = 4
while k < 12
  let t0 = k*tclk + tclk/4
  let t1 = k*tclk + 3*tclk/4
  meas tran p1f when v(phi1)=$&th fall=1 td=$&t0
  meas tran e1f when v(phi1e)=$&th fall=1 td=$&t0
  meas tran lr when v(latch)=$&th rise=1 td=$&t0
  meas tran p2r when v(phi2)=$&th rise=1 td=$&p1f
  meas tran p2f when v(phi2)=$&th fall=1 td=$&t1
  meas tran e2f when v(phi2e)=$&th fall=1 td=$&t1
  meas tran p1r when v(phi1)=$&th rise=1 td=$&p2f
  meas tran ce when v(c)=$&th cross=1 td=$&p2f
  meas tran dr when v(done)=$&th rise=1 td=$&lr
  let tk1 = lr + 100n
  meas tran kpp pp v(inp) from=$&lr to=$&tk1
  let ti0 = lr + 500n
  let ti1 = p2f - 100n
  meas tran iq avg i(vavdd) from=$&ti0 to=$&ti1
  let tm = k*tclk + 7*tclk/8
  meas tran dm find v(d) at=$&tm
  meas tran cm find v(c) at=$&tm
  meas tran cim find v(ci) at=$&tm
  meas tran om find v(dout) at=$&tm

  let v = p2r - p1f
  if v < gap1
    let gap1 = v
  end
  let v = p1r - p2f
  if v < gap2
    let gap2 = v
  end
  let v = p1f - e1f
  if v < early1
    let early1 = v
  end
  let v = p2f - e2f
  if v < early2
    let early2 = v
  end
  let v = ce - p2f
  if v < cafter
    let cafter = v
  end
  let v = p1r - ce
  if v < cbefore
    let cbefore = v
  end
  let v = dr - lr
  if v > decide
    let decide = v
  end
  if kpp > kick
    let kick = kpp
  end
  if abs(iq) > idle
    let idle = abs(iq)
  end
  let dbit = dm > th
  let cbit = cm > th
  let obit = om > th
  let derr = derr + (dbit ne expect[k-4])
  let cierr = cierr + ((cim > th) eq cbit)
  if cprev ge 0
    let doerr = doerr + (obit ne (cprev eq dprev))
  end
  let cprev = cbit
  let dprev = dbit
  let k = k + 1
end

let gap1_ns = gap1*1e9
let gap2_ns = gap2*1e9
let early1_ns = early1*1e9
let early2_ns = early2*1e9
let c_after_phi2_ns = cafter*1e9
let c_before_phi1_ns = cbefore*1e9
let decide_ns = decide*1e9
let kickback_mv = kick*1e3
let comparator_idle_na = idle*1e9
let d_errors = derr
let ci_errors = cierr
let dout_errors = doerr
print gap1_ns gap2_ns early1_ns early2_ns c_after_phi2_ns c_before_phi1_ns decide_ns
print kickback_mv comparator_idle_na d_errors ci_errors dout_errors
.endc
.end
