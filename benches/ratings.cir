* ticvane ratings testbench: trim, then a 2.44 GHz tone at each mode's maximum input, at each code listed
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set filetype=binary
set wr_vecnames
set wr_singlescale
@TRIM@
let ftrim = fcode
let btrim = bcode

@CASES@
.endc
.end
