* core, passives and environment shared by the testbenches
.include ../spice/lna_core.spice
.include ../passives/choke.spice
.include ../passives/package.spice
.include ../passives/mixer_load.spice
.include env.spice
.include ../spice/lna_wires.spice

* board choke: 4 nH and its 3 nH bondwire resonate the source node (about 0.6 pF)
.param lchoke=4n

* ground of the core through the exposed paddle
.param lvss=0.3n

