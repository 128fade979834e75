* board supply, the core's vdd and vss pins on their package, reference and static codes
* needs .param vdd and lvss, and tramp, vstart, hg0, hg1, thg, en0, en1, ten from the testbench

VDD vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
XPKD vdd vddc vssc package l=1n c=200f r=0.2
* the paddle's pad capacitance is put across it, to board ground, where it raises the paddle's reactance near 20 GHz
XPKS 0 vssc 0 package l={lvss} c=200f r={0.2e9*lvss}

* the host's reference, gated by EN like the codes' driver: 20 uA into a pmos mirror on its own supply,
* whose output leg on the board supply feeds IREF with real compliance and, while off, its own leakage;
* the mirror's gate is pulled up while EN is low
VDDH vddh 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
IHOST gref 0 dc 20u pwl(0 {20u*vstart/vdd*en0/vdd} {tramp} {20u*en0/vdd} {ten} {20u*en0/vdd} {ten+100p} {20u*en1/vdd})
XMHD gref gref vddh vddh sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMHO iref gref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMHU gref en vddh vddh sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable and trim codes, held against the core's own pins so power-up sees the bondwires; EN follows the
* supply's ramp, then steps from en0 to en1 at ten with a 100 ps edge
VEN en vssc dc {vdd} pwl(0 {en0*vstart/vdd} {tramp} {en0} {ten} {en0} {ten+100p} {en1})
* each code pin's level is altered in dc and in pwl (benches/codes.ctl), so that a testbench can step it
VF0 f0 vssc dc 0 pwl(0 0 1 0)
VF1 f1 vssc dc 0 pwl(0 0 1 0)
VF2 f2 vssc dc 0 pwl(0 0 1 0)
VF3 f3 vssc dc 0 pwl(0 0 1 0)
VB0 b0 vssc dc 0 pwl(0 0 1 0)
VB1 b1 vssc dc 0 pwl(0 0 1 0)
VB2 b2 vssc dc {vdd} pwl(0 {vdd} 1 {vdd})
VHG hg vssc dc {vdd} pwl(0 {hg0} {thg} {hg0} {thg+100p} {hg1})
