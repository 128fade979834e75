* environment around the core: source, package, chokes, coil, mixer and codes
* needs .param vdd and lchoke from setup.spice, and tramp, vstart, hg0, hg1, thg from the testbench

* supplies and reference
VDD vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
VDDM vddm 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
IREF vdd iref dc 20u pwl(0 {20u*vstart/vdd} {tramp} 20u)

* trim codes and mode, static levels held by the host
VF0 f0 0 0
VF1 f1 0 0
VF2 f2 0 0
VF3 f3 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 {vdd}
VHG hg 0 dc {vdd} pwl(0 {hg0} {thg} {hg0} {thg+100p} {hg1})

* package and board chokes
XPKP srcp rfp 0 package
XPKN srcn rfn 0 package
XPCP chbp sp 0 package
XPCN chbn sn 0 package
XCHP chbp 0 choke l={lchoke}
XCHN chbn 0 choke l={lchoke}

* core with its coil and the mixer gates
XCORE rfp rfn sp sn outp outn iref f0 f1 f2 f3 b0 b1 b2 hg vdd 0 lna_core
XCOIL outp outn vdd 0 coil
XMIX outp outn vddm 0 mixer_load
