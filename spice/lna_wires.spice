* estimated wire loads and mim bottom plates for schematic runs
* placed at top level beside the instance xcore and the nets of benches/env.spice; the kit's mim model has no bottom plate

* bottom plates at 1.5% of each mim, metal 3 over field
CWCS1 sp 0 23f
CWCS2 sn 0 23f
CWCC1 sn 0 45f
CWCC2 sp 0 45f

* source and input routing
CWSP sp 0 15f
CWSN sn 0 15f
CWRP rfp 0 10f
CWRN rfn 0 10f

* tank routing, DP/DN as a symmetric pair
CWDP outp 0 25f
CWDN outn 0 25f
CWDD outp outn 5f

* gates of the cg pair
CWG1 xcore.xpair.g1 0 8f
CWG2 xcore.xpair.g2 0 8f

* bank bottom plates, 0.5 fF a unit
CWP0 xcore.xbank.p0 0 0.5f
CWN0 xcore.xbank.n0 0 0.5f
CWP1 xcore.xbank.p1 0 1f
CWN1 xcore.xbank.n1 0 1f
CWP2 xcore.xbank.p2 0 2f
CWN2 xcore.xbank.n2 0 2f
CWP3 xcore.xbank.p3 0 4f
CWN3 xcore.xbank.n3 0 4f
CWFP outp 0 1.5f
CWFN outn 0 1.5f
