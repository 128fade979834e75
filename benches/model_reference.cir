* ticvane model testbench, transistors: trim, then gain in both modes and noise at the trimmed codes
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
  ac lin 101 2.2G 2.7G
  let gain_db = db((v(outp) - v(outn))/0.5)
  wrdata reference_m{$mode}.txt gain_db
  destroy all
end

setplot const
let hgmode = 1
@CODES@
noise v(outp,outn) vin lin 41 2.40G 2.48G
setplot noise1
wrdata reference_nf.txt inoise_spectrum
.endc
.end
