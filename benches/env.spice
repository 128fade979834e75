* environment around the core: source, package, chokes, coil, mixer and codes
* needs .param vdd, lchoke and lvss from setup.spice, and tramp, vstart, hg0, hg1, thg from the testbench

* board supplies, the core's vdd and vss pins on their package
VDD vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
VDDM vddm 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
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

* rf package and board chokes
XPKP srcp rfp 0 package
XPKN srcn rfn 0 package
XPCP chbp sp 0 package
XPCN chbn sn 0 package
XCHP chbp 0 choke l={lchoke}
XCHN chbn 0 choke l={lchoke}

* core with its coil and the mixer gates
XCORE rfp rfn sp sn outp outn iref f0 f1 f2 f3 b0 b1 b2 hg vddc vssc lna_core
XCOIL outp outn vddc vssc coil
XMIX outp outn vddm vssc mixer_load
