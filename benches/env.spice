* environment around the core: supply, codes, source package, chokes, coil and mixer
.include supply.spice
.include host.spice
.include board.spice

XCORE rfp rfn sp sn outp outn iref f0 f1 f2 f3 b0 b1 b2 hg en vddc vssc lna_core
XCOIL outp outn vddc vssc coil
