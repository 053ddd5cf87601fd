clockgen and comparator timing
.param tclk=3.90625u

* differential comparator input by cycle, from cycle 4, repeated every 12 cycles
.param x4=0.2 x5=-1m x6=-0.2 x7=1m x8=20m x9=-20m
.param x10=-1m x11=1m x12=1m x13=-1m x14=-0.1 x15=1m

* supplies and bias
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vvss vss 0 0
ibd dvdd vbd 1u
xbd vbd vbd vss vss sg13_lv_nmos w=1u l=2u

* clock and reset
* The clock is listed edge by edge. With pulse() the run stopped at a rising
* edge, with the circuit quiet, on a step of 6e-20 s.
vclk clks 0 pwl(0 0
+ {0*tclk+2n} {dvdd} {0*tclk+tclk/2} {dvdd} {0*tclk+tclk/2+2n} 0 {1*tclk} 0
+ {1*tclk+2n} {dvdd} {1*tclk+tclk/2} {dvdd} {1*tclk+tclk/2+2n} 0 {2*tclk} 0
+ {2*tclk+2n} {dvdd} {2*tclk+tclk/2} {dvdd} {2*tclk+tclk/2+2n} 0 {3*tclk} 0
+ {3*tclk+2n} {dvdd} {3*tclk+tclk/2} {dvdd} {3*tclk+tclk/2+2n} 0 {4*tclk} 0
+ {4*tclk+2n} {dvdd} {4*tclk+tclk/2} {dvdd} {4*tclk+tclk/2+2n} 0 {5*tclk} 0
+ {5*tclk+2n} {dvdd} {5*tclk+tclk/2} {dvdd} {5*tclk+tclk/2+2n} 0 {6*tclk} 0
+ {6*tclk+2n} {dvdd} {6*tclk+tclk/2} {dvdd} {6*tclk+tclk/2+2n} 0 {7*tclk} 0
+ {7*tclk+2n} {dvdd} {7*tclk+tclk/2} {dvdd} {7*tclk+tclk/2+2n} 0 {8*tclk} 0
+ {8*tclk+2n} {dvdd} {8*tclk+tclk/2} {dvdd} {8*tclk+tclk/2+2n} 0 {9*tclk} 0
+ {9*tclk+2n} {dvdd} {9*tclk+tclk/2} {dvdd} {9*tclk+tclk/2+2n} 0 {10*tclk} 0
+ {10*tclk+2n} {dvdd} {10*tclk+tclk/2} {dvdd} {10*tclk+tclk/2+2n} 0 {11*tclk} 0
+ {11*tclk+2n} {dvdd} {11*tclk+tclk/2} {dvdd} {11*tclk+tclk/2+2n} 0 {12*tclk} 0
+ {12*tclk+2n} {dvdd} {12*tclk+tclk/2} {dvdd} {12*tclk+tclk/2+2n} 0 {13*tclk} 0
+ {13*tclk+2n} {dvdd} {13*tclk+tclk/2} {dvdd} {13*tclk+tclk/2+2n} 0 {14*tclk} 0
+ {14*tclk+2n} {dvdd} {14*tclk+tclk/2} {dvdd} {14*tclk+tclk/2+2n} 0 {15*tclk} 0
+ {15*tclk+2n} {dvdd} {15*tclk+tclk/2} {dvdd} {15*tclk+tclk/2+2n} 0 {16*tclk} 0
+ {16*tclk+2n} {dvdd} {16*tclk+tclk/2} {dvdd} {16*tclk+tclk/2+2n} 0 {17*tclk} 0
+ {17*tclk+2n} {dvdd} {17*tclk+tclk/2} {dvdd} {17*tclk+tclk/2+2n} 0 {18*tclk} 0
+ {18*tclk+2n} {dvdd} {18*tclk+tclk/2} {dvdd} {18*tclk+tclk/2+2n} 0 {19*tclk} 0
+ {19*tclk+2n} {dvdd} {19*tclk+tclk/2} {dvdd} {19*tclk+tclk/2+2n} 0 {20*tclk} 0
+ {20*tclk+2n} {dvdd} {20*tclk+tclk/2} {dvdd} {20*tclk+tclk/2+2n} 0 {21*tclk} 0
+ {21*tclk+2n} {dvdd} {21*tclk+tclk/2} {dvdd} {21*tclk+tclk/2+2n} 0 {22*tclk} 0
+ {22*tclk+2n} {dvdd} {22*tclk+tclk/2} {dvdd} {22*tclk+tclk/2+2n} 0 {23*tclk} 0
+ {23*tclk+2n} {dvdd} {23*tclk+tclk/2} {dvdd} {23*tclk+tclk/2+2n} 0 {24*tclk} 0
+ {24*tclk+2n} {dvdd} {24*tclk+tclk/2} {dvdd} {24*tclk+tclk/2+2n} 0 {25*tclk} 0
+ {25*tclk+2n} {dvdd} {25*tclk+tclk/2} {dvdd} {25*tclk+tclk/2+2n} 0 {26*tclk} 0
+ {26*tclk+2n} {dvdd} {26*tclk+tclk/2} {dvdd} {26*tclk+tclk/2+2n} 0 {27*tclk} 0
+ {27*tclk+2n} {dvdd} {27*tclk+tclk/2} {dvdd} {27*tclk+tclk/2+2n} 0 {28*tclk} 0
+ {28*tclk+2n} {dvdd} {28*tclk+tclk/2} {dvdd} {28*tclk+tclk/2+2n} 0 {29*tclk} 0
+ {29*tclk+2n} {dvdd} {29*tclk+tclk/2} {dvdd} {29*tclk+tclk/2+2n} 0 {30*tclk} 0
+ {30*tclk+2n} {dvdd} {30*tclk+tclk/2} {dvdd} {30*tclk+tclk/2+2n} 0 {31*tclk} 0
+ {31*tclk+2n} {dvdd} {31*tclk+tclk/2} {dvdd} {31*tclk+tclk/2+2n} 0 {32*tclk} 0
+ {32*tclk+2n} {dvdd} {32*tclk+tclk/2} {dvdd} {32*tclk+tclk/2+2n} 0 {33*tclk} 0
+ {33*tclk+2n} {dvdd} {33*tclk+tclk/2} {dvdd} {33*tclk+tclk/2+2n} 0 {34*tclk} 0
+ {34*tclk+2n} {dvdd} {34*tclk+tclk/2} {dvdd} {34*tclk+tclk/2+2n} 0 {35*tclk} 0
+ {35*tclk+2n} {dvdd} {35*tclk+tclk/2} {dvdd} {35*tclk+tclk/2+2n} 0 {36*tclk} 0
+ {36*tclk+2n} {dvdd} {36*tclk+tclk/2} {dvdd} {36*tclk+tclk/2+2n} 0 {37*tclk} 0
+ {37*tclk+2n} {dvdd} {37*tclk+tclk/2} {dvdd} {37*tclk+tclk/2+2n} 0 {38*tclk} 0
+ {38*tclk+2n} {dvdd} {38*tclk+tclk/2} {dvdd} {38*tclk+tclk/2+2n} 0 {39*tclk} 0
+ {39*tclk+2n} {dvdd} {39*tclk+tclk/2} {dvdd} {39*tclk+tclk/2+2n} 0 {40*tclk} 0
+ {40*tclk+2n} {dvdd} {40*tclk+tclk/2} {dvdd} {40*tclk+tclk/2+2n} 0 {41*tclk} 0
+ {41*tclk+2n} {dvdd} {41*tclk+tclk/2} {dvdd} {41*tclk+tclk/2+2n} 0 {42*tclk} 0
+ {42*tclk+2n} {dvdd} {42*tclk+tclk/2} {dvdd} {42*tclk+tclk/2+2n} 0 {43*tclk} 0
+ {43*tclk+2n} {dvdd} {43*tclk+tclk/2} {dvdd} {43*tclk+tclk/2+2n} 0 {44*tclk} 0
+ {44*tclk+2n} {dvdd} {44*tclk+tclk/2} {dvdd} {44*tclk+tclk/2+2n} 0 {45*tclk} 0
+ {45*tclk+2n} {dvdd} {45*tclk+tclk/2} {dvdd} {45*tclk+tclk/2+2n} 0 {46*tclk} 0
+ {46*tclk+2n} {dvdd} {46*tclk+tclk/2} {dvdd} {46*tclk+tclk/2+2n} 0 {47*tclk} 0
+ {47*tclk+2n} {dvdd} {47*tclk+tclk/2} {dvdd} {47*tclk+tclk/2+2n} 0 {48*tclk} 0
+ {48*tclk+2n} {dvdd} {48*tclk+tclk/2} {dvdd} {48*tclk+tclk/2+2n} 0 {49*tclk} 0
+ {49*tclk+2n} {dvdd} {49*tclk+tclk/2} {dvdd} {49*tclk+tclk/2+2n} 0 {50*tclk} 0
+ {50*tclk+2n} {dvdd} {50*tclk+tclk/2} {dvdd} {50*tclk+tclk/2+2n} 0 {51*tclk} 0
+ {51*tclk+2n} {dvdd} {51*tclk+tclk/2} {dvdd} {51*tclk+tclk/2+2n} 0 {52*tclk} 0
+ {52*tclk+2n} {dvdd} {52*tclk+tclk/2} {dvdd} {52*tclk+tclk/2+2n} 0 {53*tclk} 0
+ {53*tclk+2n} {dvdd} {53*tclk+tclk/2} {dvdd} {53*tclk+tclk/2+2n} 0 {54*tclk} 0
+ {54*tclk+2n} {dvdd} {54*tclk+tclk/2} {dvdd} {54*tclk+tclk/2+2n} 0 {55*tclk} 0
+ {55*tclk+2n} {dvdd} {55*tclk+tclk/2} {dvdd} {55*tclk+tclk/2+2n} 0 {56*tclk} 0
+ {56*tclk+2n} {dvdd} {56*tclk+tclk/2} {dvdd} {56*tclk+tclk/2+2n} 0 {57*tclk} 0
+ {57*tclk+2n} {dvdd} {57*tclk+tclk/2} {dvdd} {57*tclk+tclk/2+2n} 0 {58*tclk} 0
+ {58*tclk+2n} {dvdd} {58*tclk+tclk/2} {dvdd} {58*tclk+tclk/2+2n} 0 {59*tclk} 0
+ {59*tclk+2n} {dvdd} {59*tclk+tclk/2} {dvdd} {59*tclk+tclk/2+2n} 0 {60*tclk} 0
+ {60*tclk+2n} {dvdd} {60*tclk+tclk/2} {dvdd} {60*tclk+tclk/2+2n} 0 {61*tclk} 0
+ {61*tclk+2n} {dvdd} {61*tclk+tclk/2} {dvdd} {61*tclk+tclk/2+2n} 0 {62*tclk} 0
+ {62*tclk+2n} {dvdd} {62*tclk+tclk/2} {dvdd} {62*tclk+tclk/2+2n} 0 {63*tclk} 0
+ {63*tclk+2n} {dvdd} {63*tclk+tclk/2} {dvdd} {63*tclk+tclk/2+2n} 0 {64*tclk} 0)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {3.25*tclk} 0 {3.25*tclk+2n} {dvdd})
rrst rsts rstn 1k

* comparator input, settled long before each decision
* A start-up difference of 1 mV, until the stimulus begins, keeps the first
* decisions after reset off the exact balance of a symmetric comparator.
vinp inps 0 pwl(0 {0.4+0.5m} {4*tclk+100n} {0.4+0.5m}
+ {4*tclk+110n} {0.4+x4/2} {5*tclk+100n} {0.4+x4/2}
+ {5*tclk+110n} {0.4+x5/2} {6*tclk+100n} {0.4+x5/2}
+ {6*tclk+110n} {0.4+x6/2} {7*tclk+100n} {0.4+x6/2}
+ {7*tclk+110n} {0.4+x7/2} {8*tclk+100n} {0.4+x7/2}
+ {8*tclk+110n} {0.4+x8/2} {9*tclk+100n} {0.4+x8/2}
+ {9*tclk+110n} {0.4+x9/2} {10*tclk+100n} {0.4+x9/2}
+ {10*tclk+110n} {0.4+x10/2} {11*tclk+100n} {0.4+x10/2}
+ {11*tclk+110n} {0.4+x11/2} {12*tclk+100n} {0.4+x11/2}
+ {12*tclk+110n} {0.4+x12/2} {13*tclk+100n} {0.4+x12/2}
+ {13*tclk+110n} {0.4+x13/2} {14*tclk+100n} {0.4+x13/2}
+ {14*tclk+110n} {0.4+x14/2} {15*tclk+100n} {0.4+x14/2}
+ {15*tclk+110n} {0.4+x15/2} {16*tclk+100n} {0.4+x15/2}
+ {16*tclk+110n} {0.4+x4/2} {17*tclk+100n} {0.4+x4/2}
+ {17*tclk+110n} {0.4+x5/2} {18*tclk+100n} {0.4+x5/2}
+ {18*tclk+110n} {0.4+x6/2} {19*tclk+100n} {0.4+x6/2}
+ {19*tclk+110n} {0.4+x7/2} {20*tclk+100n} {0.4+x7/2}
+ {20*tclk+110n} {0.4+x8/2} {21*tclk+100n} {0.4+x8/2}
+ {21*tclk+110n} {0.4+x9/2} {22*tclk+100n} {0.4+x9/2}
+ {22*tclk+110n} {0.4+x10/2} {23*tclk+100n} {0.4+x10/2}
+ {23*tclk+110n} {0.4+x11/2} {24*tclk+100n} {0.4+x11/2}
+ {24*tclk+110n} {0.4+x12/2} {25*tclk+100n} {0.4+x12/2}
+ {25*tclk+110n} {0.4+x13/2} {26*tclk+100n} {0.4+x13/2}
+ {26*tclk+110n} {0.4+x14/2} {27*tclk+100n} {0.4+x14/2}
+ {27*tclk+110n} {0.4+x15/2} {28*tclk+100n} {0.4+x15/2}
+ {28*tclk+110n} {0.4+x4/2} {29*tclk+100n} {0.4+x4/2}
+ {29*tclk+110n} {0.4+x5/2} {30*tclk+100n} {0.4+x5/2}
+ {30*tclk+110n} {0.4+x6/2} {31*tclk+100n} {0.4+x6/2}
+ {31*tclk+110n} {0.4+x7/2} {32*tclk+100n} {0.4+x7/2}
+ {32*tclk+110n} {0.4+x8/2} {33*tclk+100n} {0.4+x8/2}
+ {33*tclk+110n} {0.4+x9/2} {34*tclk+100n} {0.4+x9/2}
+ {34*tclk+110n} {0.4+x10/2} {35*tclk+100n} {0.4+x10/2}
+ {35*tclk+110n} {0.4+x11/2} {36*tclk+100n} {0.4+x11/2}
+ {36*tclk+110n} {0.4+x12/2} {37*tclk+100n} {0.4+x12/2}
+ {37*tclk+110n} {0.4+x13/2} {38*tclk+100n} {0.4+x13/2}
+ {38*tclk+110n} {0.4+x14/2} {39*tclk+100n} {0.4+x14/2}
+ {39*tclk+110n} {0.4+x15/2} {40*tclk+100n} {0.4+x15/2}
+ {40*tclk+110n} {0.4+x4/2} {41*tclk+100n} {0.4+x4/2}
+ {41*tclk+110n} {0.4+x5/2} {42*tclk+100n} {0.4+x5/2}
+ {42*tclk+110n} {0.4+x6/2} {43*tclk+100n} {0.4+x6/2}
+ {43*tclk+110n} {0.4+x7/2} {44*tclk+100n} {0.4+x7/2}
+ {44*tclk+110n} {0.4+x8/2} {45*tclk+100n} {0.4+x8/2}
+ {45*tclk+110n} {0.4+x9/2} {46*tclk+100n} {0.4+x9/2}
+ {46*tclk+110n} {0.4+x10/2} {47*tclk+100n} {0.4+x10/2}
+ {47*tclk+110n} {0.4+x11/2} {48*tclk+100n} {0.4+x11/2}
+ {48*tclk+110n} {0.4+x12/2} {49*tclk+100n} {0.4+x12/2}
+ {49*tclk+110n} {0.4+x13/2} {50*tclk+100n} {0.4+x13/2}
+ {50*tclk+110n} {0.4+x14/2} {51*tclk+100n} {0.4+x14/2}
+ {51*tclk+110n} {0.4+x15/2} {52*tclk+100n} {0.4+x15/2}
+ {52*tclk+110n} {0.4+x4/2} {53*tclk+100n} {0.4+x4/2}
+ {53*tclk+110n} {0.4+x5/2} {54*tclk+100n} {0.4+x5/2}
+ {54*tclk+110n} {0.4+x6/2} {55*tclk+100n} {0.4+x6/2}
+ {55*tclk+110n} {0.4+x7/2} {56*tclk+100n} {0.4+x7/2}
+ {56*tclk+110n} {0.4+x8/2} {57*tclk+100n} {0.4+x8/2}
+ {57*tclk+110n} {0.4+x9/2} {58*tclk+100n} {0.4+x9/2}
+ {58*tclk+110n} {0.4+x10/2} {59*tclk+100n} {0.4+x10/2}
+ {59*tclk+110n} {0.4+x11/2} {60*tclk+100n} {0.4+x11/2}
+ {60*tclk+110n} {0.4+x12/2} {61*tclk+100n} {0.4+x12/2}
+ {61*tclk+110n} {0.4+x13/2} {62*tclk+100n} {0.4+x13/2}
+ {62*tclk+110n} {0.4+x14/2} {63*tclk+100n} {0.4+x14/2}
+ {63*tclk+110n} {0.4+x15/2})
vinn inns 0 pwl(0 {0.4-0.5m} {4*tclk+100n} {0.4-0.5m}
+ {4*tclk+110n} {0.4-x4/2} {5*tclk+100n} {0.4-x4/2}
+ {5*tclk+110n} {0.4-x5/2} {6*tclk+100n} {0.4-x5/2}
+ {6*tclk+110n} {0.4-x6/2} {7*tclk+100n} {0.4-x6/2}
+ {7*tclk+110n} {0.4-x7/2} {8*tclk+100n} {0.4-x7/2}
+ {8*tclk+110n} {0.4-x8/2} {9*tclk+100n} {0.4-x8/2}
+ {9*tclk+110n} {0.4-x9/2} {10*tclk+100n} {0.4-x9/2}
+ {10*tclk+110n} {0.4-x10/2} {11*tclk+100n} {0.4-x10/2}
+ {11*tclk+110n} {0.4-x11/2} {12*tclk+100n} {0.4-x11/2}
+ {12*tclk+110n} {0.4-x12/2} {13*tclk+100n} {0.4-x12/2}
+ {13*tclk+110n} {0.4-x13/2} {14*tclk+100n} {0.4-x13/2}
+ {14*tclk+110n} {0.4-x14/2} {15*tclk+100n} {0.4-x14/2}
+ {15*tclk+110n} {0.4-x15/2} {16*tclk+100n} {0.4-x15/2}
+ {16*tclk+110n} {0.4-x4/2} {17*tclk+100n} {0.4-x4/2}
+ {17*tclk+110n} {0.4-x5/2} {18*tclk+100n} {0.4-x5/2}
+ {18*tclk+110n} {0.4-x6/2} {19*tclk+100n} {0.4-x6/2}
+ {19*tclk+110n} {0.4-x7/2} {20*tclk+100n} {0.4-x7/2}
+ {20*tclk+110n} {0.4-x8/2} {21*tclk+100n} {0.4-x8/2}
+ {21*tclk+110n} {0.4-x9/2} {22*tclk+100n} {0.4-x9/2}
+ {22*tclk+110n} {0.4-x10/2} {23*tclk+100n} {0.4-x10/2}
+ {23*tclk+110n} {0.4-x11/2} {24*tclk+100n} {0.4-x11/2}
+ {24*tclk+110n} {0.4-x12/2} {25*tclk+100n} {0.4-x12/2}
+ {25*tclk+110n} {0.4-x13/2} {26*tclk+100n} {0.4-x13/2}
+ {26*tclk+110n} {0.4-x14/2} {27*tclk+100n} {0.4-x14/2}
+ {27*tclk+110n} {0.4-x15/2} {28*tclk+100n} {0.4-x15/2}
+ {28*tclk+110n} {0.4-x4/2} {29*tclk+100n} {0.4-x4/2}
+ {29*tclk+110n} {0.4-x5/2} {30*tclk+100n} {0.4-x5/2}
+ {30*tclk+110n} {0.4-x6/2} {31*tclk+100n} {0.4-x6/2}
+ {31*tclk+110n} {0.4-x7/2} {32*tclk+100n} {0.4-x7/2}
+ {32*tclk+110n} {0.4-x8/2} {33*tclk+100n} {0.4-x8/2}
+ {33*tclk+110n} {0.4-x9/2} {34*tclk+100n} {0.4-x9/2}
+ {34*tclk+110n} {0.4-x10/2} {35*tclk+100n} {0.4-x10/2}
+ {35*tclk+110n} {0.4-x11/2} {36*tclk+100n} {0.4-x11/2}
+ {36*tclk+110n} {0.4-x12/2} {37*tclk+100n} {0.4-x12/2}
+ {37*tclk+110n} {0.4-x13/2} {38*tclk+100n} {0.4-x13/2}
+ {38*tclk+110n} {0.4-x14/2} {39*tclk+100n} {0.4-x14/2}
+ {39*tclk+110n} {0.4-x15/2} {40*tclk+100n} {0.4-x15/2}
+ {40*tclk+110n} {0.4-x4/2} {41*tclk+100n} {0.4-x4/2}
+ {41*tclk+110n} {0.4-x5/2} {42*tclk+100n} {0.4-x5/2}
+ {42*tclk+110n} {0.4-x6/2} {43*tclk+100n} {0.4-x6/2}
+ {43*tclk+110n} {0.4-x7/2} {44*tclk+100n} {0.4-x7/2}
+ {44*tclk+110n} {0.4-x8/2} {45*tclk+100n} {0.4-x8/2}
+ {45*tclk+110n} {0.4-x9/2} {46*tclk+100n} {0.4-x9/2}
+ {46*tclk+110n} {0.4-x10/2} {47*tclk+100n} {0.4-x10/2}
+ {47*tclk+110n} {0.4-x11/2} {48*tclk+100n} {0.4-x11/2}
+ {48*tclk+110n} {0.4-x12/2} {49*tclk+100n} {0.4-x12/2}
+ {49*tclk+110n} {0.4-x13/2} {50*tclk+100n} {0.4-x13/2}
+ {50*tclk+110n} {0.4-x14/2} {51*tclk+100n} {0.4-x14/2}
+ {51*tclk+110n} {0.4-x15/2} {52*tclk+100n} {0.4-x15/2}
+ {52*tclk+110n} {0.4-x4/2} {53*tclk+100n} {0.4-x4/2}
+ {53*tclk+110n} {0.4-x5/2} {54*tclk+100n} {0.4-x5/2}
+ {54*tclk+110n} {0.4-x6/2} {55*tclk+100n} {0.4-x6/2}
+ {55*tclk+110n} {0.4-x7/2} {56*tclk+100n} {0.4-x7/2}
+ {56*tclk+110n} {0.4-x8/2} {57*tclk+100n} {0.4-x8/2}
+ {57*tclk+110n} {0.4-x9/2} {58*tclk+100n} {0.4-x9/2}
+ {58*tclk+110n} {0.4-x10/2} {59*tclk+100n} {0.4-x10/2}
+ {59*tclk+110n} {0.4-x11/2} {60*tclk+100n} {0.4-x11/2}
+ {60*tclk+110n} {0.4-x12/2} {61*tclk+100n} {0.4-x12/2}
+ {61*tclk+110n} {0.4-x13/2} {62*tclk+100n} {0.4-x13/2}
+ {62*tclk+110n} {0.4-x14/2} {63*tclk+100n} {0.4-x14/2}
+ {63*tclk+110n} {0.4-x15/2})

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
xl7 phi2e vss cparasitic c=300f
xl9 c vss cparasitic c=150f
xl10 cb vss cparasitic c=150f
xl11 ci vss cparasitic c=150f
xl12 cib vss cparasitic c=150f
xl13 dacp vss cparasitic c=150f
xl14 dacpb vss cparasitic c=150f
xl15 dacn vss cparasitic c=150f
xl16 dacnb vss cparasitic c=150f
xl17 dout vss cparasitic c=20f

.option method=gear
.control
set num_threads=1
save v(phi1) v(phi2) v(phi1e) v(phi2e) v(c) v(ci) v(latch) v(done) v(d) v(dout) v(dvdd) i(vavdd)
tran 1n 250u 0 50n uic

let tclk = 3.90625e-6
let th = 0.5*v(dvdd)[length(v(dvdd))-1]
compose pattern values 0.2 (-1m) (-0.2) 1m 20m (-20m) (-1m) 1m 1m (-1m) (-0.1) 1m

* reset, after the supply ramp until rstn rises
let t0 = 10.5u
let t1 = 3*tclk
let t2 = 3.25*tclk - 50n
meas tran cmax1 max v(c) from=$&t0 to=$&t1
meas tran cimax1 max v(ci) from=$&t0 to=$&t1
meas tran omax1 max v(dout) from=$&t0 to=$&t1
meas tran cmax2 max v(c) from=$&t1 to=$&t2
meas tran cimax2 max v(ci) from=$&t1 to=$&t2
meas tran omax2 max v(dout) from=$&t1 to=$&t2
let reset_errors = (cmax1 gt th) + (cimax1 gt th) + (omax1 gt th) + (cmax2 gt th) + (cimax2 gt th) + (omax2 gt th)

let gap1 = unitvec(60)
let gap2 = unitvec(60)
let early1 = unitvec(60)
let early2 = unitvec(60)
let cafter = unitvec(60)
let cbefore = unitvec(60)
let ciafter = unitvec(60)
let decide = unitvec(60)
let bit_errors = 0
let dout_errors = 0
let cprev = -1
let dprev = -1
let missing = 0

* cycle k: phi2 of k-1 ends, gap 2, phi1, gap 1, phi2
let k = 4
while k lt 64
  let ta = k*tclk - tclk/4
  let tb = k*tclk + tclk/4
  let e2f = 0
  let p2f = 0
  let ce = 0
  let p1r = 0
  let e1f = 0
  let p1f = 0
  let lr = 0
  let dr = 0
  let p2r = 0
  let cie = 0
  meas tran e2f when v(phi2e)=$&th fall=1 td=$&ta
  meas tran p2f when v(phi2)=$&th fall=1 td=$&ta
  meas tran ce when v(c)=$&th cross=1 td=$&ta
  meas tran p1r when v(phi1)=$&th rise=1 td=$&ta
  meas tran e1f when v(phi1e)=$&th fall=1 td=$&tb
  meas tran p1f when v(phi1)=$&th fall=1 td=$&tb
  meas tran lr when v(latch)=$&th rise=1 td=$&tb
  meas tran dr when v(done)=$&th rise=1 td=$&tb
  meas tran p2r when v(phi2)=$&th rise=1 td=$&tb
  meas tran cie when v(ci)=$&th cross=1 td=$&tb
  let tm = k*tclk + 7*tclk/8
  meas tran dm find v(d) at=$&tm
  meas tran cm find v(c) at=$&tm
  meas tran om find v(dout) at=$&tm

  let missing = missing + (e2f eq 0) + (p2f eq 0) + (ce eq 0) + (p1r eq 0) + (e1f eq 0)
  let missing = missing + (p1f eq 0) + (lr eq 0) + (dr eq 0) + (p2r eq 0) + (cie eq 0)

  let i = k - 4
  let gap1[i] = p2r - p1f
  let gap2[i] = p1r - p2f
  let early1[i] = p1f - e1f
  let early2[i] = p2f - e2f
  let cafter[i] = ce - p2f
  let cbefore[i] = p1r - ce
  let ciafter[i] = cie - p2r
  let decide[i] = dr - lr

  let dbit = dm gt th
  let cbit = cm gt th
  let obit = om gt th
  let level = pattern[i - 12*floor(i/12)]
  if abs(level) ge 1m
    let bit_errors = bit_errors + (dbit ne (level gt 0))
  end
  if cprev ge 0
    let dout_errors = dout_errors + (obit ne (cprev eq dprev))
  end
  let cprev = cbit
  let dprev = dbit
  let k = k + 1
end

let t0 = 4*tclk
let t1 = 64*tclk
meas tran iavdd avg i(vavdd) from=$&t0 to=$&t1

let gap1_ns = vecmin(gap1)*1e9
let gap2_ns = vecmin(gap2)*1e9
let early1_ns = vecmin(early1)*1e9
let early2_ns = vecmin(early2)*1e9
let chop_after_phi2_ns = vecmin(cafter)*1e9
let chop_before_phi1_ns = vecmin(cbefore)*1e9
let ci_after_phi2_ns = vecmin(ciafter)*1e9
let decide_ns = vecmax(decide)*1e9
let comparator_ua = -iavdd*1e6

* a measure that found nothing fails every figure
if missing gt 0
  let gap1_ns = 0
  let gap2_ns = 0
  let early1_ns = 0
  let early2_ns = 0
  let chop_after_phi2_ns = 0
  let chop_before_phi1_ns = 0
  let ci_after_phi2_ns = 0
  let decide_ns = 1e3
  let bit_errors = bit_errors + missing
  let dout_errors = dout_errors + missing
  let reset_errors = reset_errors + missing
end
print gap1_ns gap2_ns early1_ns early2_ns
print chop_after_phi2_ns chop_before_phi1_ns ci_after_phi2_ns decide_ns
print bit_errors dout_errors reset_errors comparator_ua
.endc
.end
