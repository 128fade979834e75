* ticvane input network: impedance seen from the source of M1 toward the 50 ohm source, at 2.44 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/passives/package.spice

* one side: 50 ohm source, bondwire and pad, the series cap of lna_cgpair, a 1 A probe at the M1 source
R1 src 0 50
XPK src rfp 0 package
XCS rfp sp sky130_fd_pr__cap_mim_m3_1 W=27.9 L=27.9
IPROBE 0 sp dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 81 2.40G 2.48G
let z_re = real(v(sp))
let z_im = imag(v(sp))
wrdata input_network.txt z_re z_im
.endc
.end
