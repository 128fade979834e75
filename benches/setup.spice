* core, passives and environment shared by the testbenches
.include ../spice/lna_core.spice
.include ../passives/choke.spice
.include ../passives/package.spice
.include ../passives/mixer_load.spice
.include env.spice
.include ../spice/lna_wires.spice

* board choke: resonates the source node (about 0.34 pF) with its 3 nH bondwire
.param lchoke=9n

