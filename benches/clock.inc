* master clock and reset, shared by the benches that run the clock generator
* the deck sets tm (master period), tclk (sample period), tramp and tfirst (first r0 after reset)
* master clock, four periods a sample period, from the end of the ramp
* Each 1 ns edge has a corner at 45 % of its swing, just before the clock
* buffer's threshold, so that ngspice restarts its step there and never
* crosses the threshold in one long step. Runs at tt stopped on a
* 0.4 ns step across it, which turned the clock buffer and every flip-flop in
* one Newton solve. The waveform repeats from the middle of the low half,
* away from any edge.
vclk clks 0 pwl(0 0 {tramp - tm/4} 0 {tramp} 0 {tramp + 0.45n} {0.45*dvdd} {tramp + 1n} {dvdd}
+ {tramp + tm/2} {dvdd} {tramp + tm/2 + 0.45n} {0.55*dvdd} {tramp + tm/2 + 1n} 0
+ {tramp + 3*tm/4} 0) r={tramp - tm/4}
rclk clks clk 50
vrst rsts 0 pwl(0 0 {tfirst - tm/4} 0 {tfirst - tm/4 + 2n} {dvdd})
rrst rsts rstn 1k
