* no kit: the stand-in core and the ideal coil need no models
.param vdd=1.8
.temp 27

* the host's reference mirror in the testbench supply is the kit's pfet; a level 1 device stands in
.model stand_in_pmos pmos level=1 vto=-0.5 kp=5e-5
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_in_pmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8
