* as setup.spice, with the mixer gate pair on its own ground pin (board_mixer_own.spice)
.include ../passives/choke.spice
.include ../passives/package.spice
.include ../passives/mixer_load.spice
.include supply.spice
.include host.spice
.include board_mixer_own.spice
.include routing.spice

.param lchoke=4n
.param lvss=0.3n

XCORE rfp rfn sp sn outp outn iref f0 f1 f2 f3 b0 b1 b2 hg en vddc vssc lna_core
XCOIL outp outn vddc vssc coil
