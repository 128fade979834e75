* ticvane lowgain testbench: trim, then gain at 2.44 GHz in both modes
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

foreach mode 1 0
  setplot const
  let hgmode = $mode
  @CODES@
  ac lin 5 2.43G 2.45G
  let gain_db = db((v(outp) - v(outn))/0.5)
  wrdata lowgain_m{$mode}.txt gain_db
  destroy all
end
.endc
.end
