* ticvane wake-up testbench: trim, then a tone through the source with EN high throughout, and again
* with EN rising from its low operating point; the tone starts shortly before the reading in both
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

alter @vin[sin] = [ 0 @TONE@ 2.44G @TTONE@ ]
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let vd = v(outp) - v(outn)
wrdata wake_on.txt vd
destroy all

* EN and the host's reference rise together, from the operating point with both off, which ngspice
* takes from the dc values
alter ven dc = 0
alter ihost dc = 0
alter @ven[pwl] = [ 0 0 @TEN@ 0 @TENEND@ @VDD@ ]
alter @ihost[pwl] = [ 0 0 @TEN@ 0 @TENEND@ 20u ]
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let vd = v(outp) - v(outn)
let ven = v(en) - v(vssc)
let viref = v(iref) - v(vssc)
wrdata wake.txt vd ven viref
.endc
.end
