* breakpoints over every comparator decision, shared by the benches that run the comparator
* the deck sets tm, tclk and tfirst, and includes clock.inc
* comparator decisions
* The latch regenerates with a time constant of 17 ps at fast, and a step much
* longer than that damps or flips the growing difference, or diverges (an
* offset run at fast stopped in a decision). This source does nothing but
* place a breakpoint every 0.1 ns from 0.3 ns to 3.5 ns after f0, the falling
* master edge that raises latch, to bound the step over every decision.
.param tgrid={tfirst + tm/4}
vgrid grid 0 pwl(0 0 {tgrid} 0 {tgrid + tm/4 + 0.3n} 1m {tgrid + tm/4 + 0.4n} 0 {tgrid + tm/4 + 0.5n} 1m
+ {tgrid + tm/4 + 0.6n} 0 {tgrid + tm/4 + 0.7n} 1m {tgrid + tm/4 + 0.8n} 0 {tgrid + tm/4 + 0.9n} 1m
+ {tgrid + tm/4 + 1.0n} 0 {tgrid + tm/4 + 1.1n} 1m {tgrid + tm/4 + 1.2n} 0 {tgrid + tm/4 + 1.3n} 1m
+ {tgrid + tm/4 + 1.4n} 0 {tgrid + tm/4 + 1.5n} 1m {tgrid + tm/4 + 1.6n} 0 {tgrid + tm/4 + 1.7n} 1m
+ {tgrid + tm/4 + 1.8n} 0 {tgrid + tm/4 + 1.9n} 1m {tgrid + tm/4 + 2.0n} 0 {tgrid + tm/4 + 2.1n} 1m
+ {tgrid + tm/4 + 2.2n} 0 {tgrid + tm/4 + 2.3n} 1m {tgrid + tm/4 + 2.4n} 0 {tgrid + tm/4 + 2.5n} 1m
+ {tgrid + tm/4 + 2.6n} 0 {tgrid + tm/4 + 2.7n} 1m {tgrid + tm/4 + 2.8n} 0 {tgrid + tm/4 + 2.9n} 1m
+ {tgrid + tm/4 + 3.0n} 0 {tgrid + tm/4 + 3.1n} 1m {tgrid + tm/4 + 3.2n} 0 {tgrid + tm/4 + 3.3n} 1m
+ {tgrid + tm/4 + 3.4n} 0 {tgrid + tm/4 + 3.5n} 1m {tgrid + tclk} 0) r={tgrid}
rgrid grid 0 1meg
