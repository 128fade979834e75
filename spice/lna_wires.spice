* estimated wire loads and mim bottom plates inside the core, for schematic runs only
* placed at top level beside the instance xcore; the kit's mim model has no bottom plate, and an
* extracted core carries its own wiring instead

* bottom plates at 1.5% of each mim, metal 3 over field
CWCS1 sp vssc 23f
CWCS2 sn vssc 23f
CWCC1 sn vssc 45f
CWCC2 sp vssc 45f

* tank rails, bank and gain-control routing and mim top plates over their bottom plates, 126 fF a
* side, so the schematic trims to the extracted core's code 7 at tt
CWTP outp vssc 126f
CWTN outn vssc 126f

* gates of the cg pair
CWG1 xcore.xpair.g1 vssc 8f
CWG2 xcore.xpair.g2 vssc 8f

* bank bottom plates, 0.5 fF a unit
CWP0 xcore.xbank.p0 vssc 0.5f
CWN0 xcore.xbank.n0 vssc 0.5f
CWP1 xcore.xbank.p1 vssc 1f
CWN1 xcore.xbank.n1 vssc 1f
CWP2 xcore.xbank.p2 vssc 2f
CWN2 xcore.xbank.n2 vssc 2f
CWP3 xcore.xbank.p3 vssc 4f
CWN3 xcore.xbank.n3 vssc 4f
CWFP outp vssc 1.5f
CWFN outn vssc 1.5f
