* ticvane ratings testbench: trim, then each mode driven by a 2.44 GHz tone at its maximum input
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1

.control
set num_threads=1
set filetype=binary
set wr_vecnames
set wr_singlescale
@TRIM@

foreach mode 1 0
  setplot const
  let hgmode = $mode
  @CODES@
  alter @vhg[pwl] = [ 0 $&level 1 $&level ]
  if $mode = 1
    alter @vin[sin] = [ 0 @EMFHG@ 2.44G ]
  else
    alter @vin[sin] = [ 0 @EMFLG@ 2.44G ]
  end
  save @NODES@
  tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@
  write ratings_m{$mode}.raw @NODES@
  destroy all
end
.endc
.end
