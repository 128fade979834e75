* rf package, board chokes and the mixer gate pair on its own supply
* needs .param vdd, lchoke and tramp, vstart from the testbench

VDDM vddm 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
XPKP srcp rfp 0 package
XPKN srcn rfn 0 package
XPCP chbp sp 0 package
XPCN chbn sn 0 package
XCHP chbp 0 choke l={lchoke}
XCHN chbn 0 choke l={lchoke}
XMIX outp outn vddm vssc mixer_load
