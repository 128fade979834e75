* ticvane code tables: trim, then power-up transients at every bias code in high gain and at the end codes in low gain
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart=0 vtone=0 hg0={hglevel} hg1={hglevel} thg=1 hglevel={vdd} en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@TRIM@
set ftrim = "$&fcode"

* supply current from the board supply, IREF included, at the trimmed frequency code
foreach bias 0 1 2 3 4 5 6 7
  setplot const
  let fcode = $ftrim
  let bcode = $bias
  let hgmode = 1
  @CODES@
  tran 0.5n 500n
  let idd = -i(vdd)
  wrdata idd_b{$bias}_m1.txt idd
  destroy all
end

* the transient takes HG from its pwl, so low gain needs the level changed and the circuit reset
alterparam hglevel = 0
reset
foreach bias 0 7
  setplot const
  let fcode = $ftrim
  let bcode = $bias
  let hgmode = 0
  @CODES@
  tran 0.5n 500n
  let idd = -i(vdd)
  wrdata idd_b{$bias}_m0.txt idd
  destroy all
end
.endc
.end
