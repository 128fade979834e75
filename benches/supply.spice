* board supply, the core's vdd and vss pins on their package, and static codes
* needs .param vdd and lvss, and tramp, vstart, hg0, hg1, thg from the testbench

VDD vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
XPKD vdd vddc vssc package l=1n c=200f r=0.2
* the paddle's pad capacitance is put across it, to board ground, where it raises the paddle's reactance near 20 GHz
XPKS 0 vssc 0 package l={lvss} c=200f r={0.2e9*lvss}

* trim codes, held against the core's own pins so power-up sees the bondwires
* each code pin's level is altered in dc and in pwl (benches/codes.ctl), so that a testbench can step it
VF0 f0 vssc dc 0 pwl(0 0 1 0)
VF1 f1 vssc dc 0 pwl(0 0 1 0)
VF2 f2 vssc dc 0 pwl(0 0 1 0)
VF3 f3 vssc dc 0 pwl(0 0 1 0)
VB0 b0 vssc dc 0 pwl(0 0 1 0)
VB1 b1 vssc dc 0 pwl(0 0 1 0)
VB2 b2 vssc dc {vdd} pwl(0 {vdd} 1 {vdd})
VHG hg vssc dc {vdd} pwl(0 {hg0} {thg} {hg0} {thg+100p} {hg1})
