* ticvane idd testbench: trim codes, then power-up transients at the trimmed codes and at B = 7
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart=0 vtone=0 hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@TRIM@

* supply current is read from the board supply, so it includes IREF, which is drawn from vddc
tran 0.5n 500n
let idd = -i(vdd)
wrdata idd_trim.txt idd
destroy all
setplot const
let bcode = 7
@CODES@
tran 0.5n 500n
let idd = -i(vdd)
wrdata idd_b7.txt idd
.endc
.end
