* ticvane power-down testbench: supply current with EN low at both ends of the codes, once settled
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1 en0=0 en1=0 ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the codes at both ends, each with its own mode, since the host may leave any code set while off
foreach case 1 0
  setplot const
  let hgmode = $case
  let bcode = 7*(1 - $case)
  let fcode = 15*(1 - $case)
  @CODES@
  alter @vhg[pwl] = [ 0 $&level 1 $&level ]
  tran @IDDSTEP@ @IDDSTOP@
  let idd = -i(vdd)
  wrdata off_idd_m{$case}.txt idd
  destroy all
end
.endc
.end
