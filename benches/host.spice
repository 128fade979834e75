* the host's reference and enable for the core's IREF and EN pins
* needs .param vdd, and tramp, vstart, en0, en1, ten from the testbench

* the host's reference, gated by EN like the codes' driver: 20 uA into a pmos mirror on its own supply,
* whose output leg on the board supply feeds IREF with real compliance and, while off, its own leakage;
* the mirror's gate is pulled up while EN is low
VDDH vddh 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
IHOST gref 0 dc {20u*en0/vdd} pwl(0 {20u*vstart/vdd*en0/vdd} {tramp} {20u*en0/vdd} {ten} {20u*en0/vdd} {ten+100p} {20u*en1/vdd})
XMHD gref gref vddh vddh sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMHO iref gref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMHU gref en vddh vddh sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, held against the core's own pins like the codes; it follows the supply's ramp, then steps
* from en0 to en1 at ten with a 100 ps edge; the operating point takes the dc values, so they are en0's
VEN en vssc dc {en0} pwl(0 {en0*vstart/vdd} {tramp} {en0} {ten} {en0} {ten+100p} {en1})
