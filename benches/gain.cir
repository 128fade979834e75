* ticvane gain testbench: trim, then high-gain response from 2.2 to 2.7 GHz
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
@TRIM@

ac lin 501 2.2G 2.7G
@TESTER@
let gain_db = db((v(outp) - v(outn))/0.5)
wrdata gain.txt gain_db pout_dbm
.endc
.end
