* ticvane code-change testbench: every bank bit switched on, then off, its plates read as they settle
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const
let hgmode = 1
let bcode = 4
let fcode = 0
@CODES@

* F from 0 to 15 at the first edge and back at the second
alter @vf0[pwl] = [ 0 0 @TON@ 0 @TONEND@ @VDD@ @TOFF@ @VDD@ @TOFFEND@ 0 ]
alter @vf1[pwl] = [ 0 0 @TON@ 0 @TONEND@ @VDD@ @TOFF@ @VDD@ @TOFFEND@ 0 ]
alter @vf2[pwl] = [ 0 0 @TON@ 0 @TONEND@ @VDD@ @TOFF@ @VDD@ @TOFFEND@ 0 ]
alter @vf3[pwl] = [ 0 0 @TON@ 0 @TONEND@ @VDD@ @TOFF@ @VDD@ @TOFFEND@ 0 ]
tran @TSTEP@ @TSTOP@
wrdata settle.txt @NODES@
.endc
.end
