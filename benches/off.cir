* ticvane power-down testbench: supply current with EN low, once settled
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0=0 en1=0 ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const
let hgmode = 1
let bcode = 0
let fcode = 0
@CODES@
tran @IDDSTEP@ @IDDSTOP@
let idd = -i(vdd)
wrdata off_idd.txt idd
.endc
.end
