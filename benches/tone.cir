* ticvane tone testbench: power-up, trim codes, a -40 dBm 2.44 GHz tone, high gain then low gain
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart=0 vtone=@TONE@ hg0={vdd} hg1=0 thg=360n en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@TRIM@

tran 5p 460n 0 10p
let vd = v(outp) - v(outn)
wrdata tone.txt vd
.endc
.end
