.subckt thessa inp inn vrefp vrefn vcm ibias clk rstn dout d avdd dvdd vss

* bias and clocks
xbias ibias vbp vbpc vbnc vbn vbcm avdd vss bias
xclk clk rstn d db phi1 phi1b phi2 phi2b phi1e phi2e c cb ci cib latch
+ dacp dacpb dacn dacnb dout dvdd vss clockgen

* input chopper and sampling network
xcin inp inn xp xn ci cib avdd vss chopper_in
xsamp xp xn vip vin vop von vcm vrefp vrefn phi1 phi1b phi2 phi1e phi2e dacp dacpb dacn dacnb
+ avdd vss sampler

* shared ota
xota vip vin vop von cmc vbp vbpc vbnc vbn avdd vss ota
xcmfb vop von cmc vbcm vcm vrefp phi1 phi1b phi2 phi2b avdd vss cmfb

* mirrored integrators
* xchi is the critical chopper. It toggles in gap 2, a master period after phi2e
* has isolated Ch1.
xchi vip vin bip bin c cb vss chopper_ota
xcho vop von bop bon c cb vss chopper_ota
xfb bip bin bop bon phi1 phi2e vss feedback

* quantizer
* d is high when von is above vop, so c times d follows the sign of int2's state.
xcmp von vop latch rstn d db avdd vss comparator
.ends
