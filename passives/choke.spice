* board choke, Q 30 at 2.44 GHz, value set by the match

.subckt choke A B l=1n
L1 A a1 {l}
R1 a1 B {6.283185307*2.44e9*l/30}
.ends choke
