* ticvane compression testbench: trim, then one tone or two swept in power through the transistors in each mode
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1
@OPTIONS@

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@TRIM@

foreach mode @MODES@
  setplot const
  let hgmode = $mode
  @CODES@
  alter @vhg[pwl] = [ 0 $&level 1 $&level ]
  foreach emf @EMFS@
    alter @vin[sin] = [ 0 $emf @FIRST@ ]
    @SECOND@
    tran @TSTEP@ @TSTOP@ 0 @TSTEP@
    let vd = v(outp) - v(outn)
    wrdata compression_m{$mode}_{$emf}.txt vd
    destroy all
  end
end
.endc
.end
