Thessa in-band input noise, estimate from .noise of the sampling network in each phase
* The references and VCM are ideal here. Their noise is common to both sides
* and cancels in the differential sample, so each side's own devices remain.
.option method=gear reltol=1e-4

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
vrp vrefp 0 0.5
vrn vrefn 0 0.1
vcm vcm 0 0.3
iib 0 ibias 5u
rib ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias

* static phases
vhi hi 0 {dvdd}
vlo lo 0 0

* phi1: input through its source resistance and the chopper onto Cs1
vip1 inps 0 0.3 ac 1
rip1 inps inp 1k
vin1 inns 0 0.3
rin1 inns inn 1k
xcin inp inn xp1 xn1 hi lo avdd vss chopper_in
xs1 xp1 xn1 vip1 vin1 vop1 von1 vcm vrefp vrefn hi lo lo hi lo lo hi lo hi avdd vss sampler
rt1 vip1 vcm 1g noisy=0
rt2 vin1 vcm 1g noisy=0
rt3 vop1 vcm 1g noisy=0
rt4 von1 vcm 1g noisy=0
e1 cs1 0 vol='v(xs1.b1p) - v(xs1.t1p) - v(xs1.b1n) + v(xs1.t1n)'

* phi2: Cs1 from the DAC level into Ch1 through the OTA and both choppers
* The level-shifted 10 M feedback only sets the operating point and is noiseless.
xs2 xp2 xn2 vip vin vop von vcm vrefp vrefn lo hi hi lo hi hi lo lo hi avdd vss sampler
rt5 xp2 vcm 1g noisy=0
rt6 xn2 vcm 1g noisy=0
xota vip vin vop von cmc vbp vbpc vbnc vbn avdd vss ota
xcmfb vop von cmc vbcm vcm vrefp lo hi hi lo avdd vss cmfb
vcmc cmc 0 0.5
xchi vip vin bip bin hi lo vss chopper_ota
xcho vop von bop bon hi lo vss chopper_ota
xfb bip bin bop bon lo hi vss feedback
* Ch2 floats on its off switches in this phase, and without a DC path on its
* plates the operating point fell back to a transient one at tt and slow. The
* resistors are noiseless and moved the in-band figure by under 1e-4 uV.
rq1 xfb.h2ai vcm 1g noisy=0
rq2 xfb.h2ao vcm 1g noisy=0
rq3 xfb.h2bi vcm 1g noisy=0
rq4 xfb.h2bo vcm 1g noisy=0
vls1 von lsp 0.1
rf1 lsp vip 10meg noisy=0
vls2 vop lsn 0.1
rf2 lsn vin 10meg noisy=0
e2 cs2 0 vol='v(xs2.b1p) - v(xs2.t1p) - v(xs2.b1n) + v(xs2.t1n)'

.control
set num_threads=1
* ocm moves about 100 mV per mV of cmc near 0.4 V, so a fine sweep sets the level
dc vcmc 0 1.2 0.002
let vocm = (v(vop) + v(von))/2
meas dc cmc_coarse when vocm=0.4
let cmc_lo = cmc_coarse - 0.004
let cmc_hi = cmc_coarse + 0.004
dc vcmc $&cmc_lo $&cmc_hi 2e-5
let vocm = (v(vop) + v(von))/2
meas dc cmc_level when vocm=0.4
alter vcmc dc = $&cmc_level
op
let vocm_op = (v(vop) + v(von))/2
let vicm_op = (v(vip) + v(vin))/2
echo "ocm_v = $&vocm_op"
echo "icm_v = $&vicm_op"

* each phase freezes the whole noise across Cs1, so integrate from well below
* the phase's own bandwidth to far above it
* the sweeps move ngspice's plot numbers, so each phase reads its own plot
noise v(cs1) vip1 dec 20 10k 100g
set phase1_plot = $curplot
noise v(cs2) vip1 dec 20 10k 100g
set phase2_plot = $curplot

* each sample is white up to fs/2, so the band holds 2 fb / fs of it
let phase1 = {$phase1_plot}.onoise_total
let phase2 = {$phase2_plot}.onoise_total
let phase1_uv = phase1*1e6
let phase2_uv = phase2*1e6
let inband_uv = sqrt((phase1^2 + phase2^2)*2*1e3/256e3)*1e6
echo "phase1_uv = $&phase1_uv"
echo "phase2_uv = $&phase2_uv"
echo "inband_uv = $&inband_uv"
.endc
.end
