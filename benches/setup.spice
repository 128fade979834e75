* passives and environment shared by the testbenches; the core comes with the netlist
.include ../passives/choke.spice
.include ../passives/package.spice
.include ../passives/mixer_load.spice
.include env.spice
.include routing.spice

* board choke: 4 nH and its 3 nH bondwire resonate the source node (about 0.6 pF)
.param lchoke=4n

* ground of the core through the exposed paddle
.param lvss=0.3n

