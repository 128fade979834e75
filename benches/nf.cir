* ticvane nf testbench: trim, then .noise from 2.40 to 2.48 GHz in high gain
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

* input noise is referred to vin, the differential emf behind 100 ohm
noise v(outp,outn) vin lin 41 2.40G 2.48G
setplot noise1
wrdata nf.txt inoise_spectrum
.endc
.end
