* ticvane off-state ratings testbench: EN low, a tone at the input, every device rated
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0=0 en1=0 ten=1

.control
set num_threads=1
set filetype=binary

* the codes at both ends, each with its own mode, and the tone at its level
foreach case 1 0
  setplot const
  let hgmode = $case
  let bcode = 7*(1 - $case)
  let fcode = 15*(1 - $case)
  @CODES@
  alter @vhg[pwl] = [ 0 $&level 1 $&level ]
  alter @vin[sin] = [ 0 @EMFOFF@ 2.44G ]
  save @NODES@
  tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@
  write off_m{$case}.raw @NODES@
  destroy all
end
.endc
.end
