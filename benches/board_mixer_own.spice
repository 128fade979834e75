* rf package and board chokes as board.spice, with the mixer gate pair on a ground pin of its own
* needs .param vdd, lchoke and tramp, vstart from the testbench

VDDM vddm 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
XPKP srcp rfp 0 package
XPKN srcn rfn 0 package
XPCP chbp sp 0 package
XPCN chbn sn 0 package
XCHP chbp 0 choke l={lchoke}
XCHN chbn 0 choke l={lchoke}
XMIX outp outn vddm vssm mixer_load

* the mixer's ground pin, drawn like the paddle: 0.3 nH, 200 fF of pad across it to board ground
.param lmix=0.3n
XPKM 0 vssm 0 package l={lmix} c=200f r={0.2e9*lmix}
