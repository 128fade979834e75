* board supply, the core's vdd and vss pins on their package, reference and static codes
* needs .param vdd and lvss, and tramp, vstart, hg0, hg1, thg from the testbench

VDD vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
XPKD vdd vddc vssc package l=1n c=200f r=0.2
* the paddle's pad capacitance is put across it, to board ground, where it raises the paddle's reactance near 20 GHz
XPKS 0 vssc 0 package l={lvss} c=200f r={0.2e9*lvss}

* reference and trim codes, held against the core's own pins so power-up sees the bondwires
IREF vddc iref dc 20u pwl(0 {20u*vstart/vdd} {tramp} 20u)
VF0 f0 vssc 0
VF1 f1 vssc 0
VF2 f2 vssc 0
VF3 f3 vssc 0
VB0 b0 vssc 0
VB1 b1 vssc 0
VB2 b2 vssc {vdd}
VHG hg vssc dc {vdd} pwl(0 {hg0} {thg} {hg0} {thg+100p} {hg1})
