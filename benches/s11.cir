* ticvane s11 testbench: trim, then S11 from 2.40 to 2.48 GHz in both modes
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

* trimmed codes, then the bias code extremes at the trimmed frequency code
let trimmed = bcode
foreach bias $&trimmed 0 7
  foreach mode 1 0
    setplot const
    let bcode = $bias
    let hgmode = $mode
    @CODES@
    ac lin 81 2.40G 2.48G
    @TESTER@
    wrdata s11_b{$bias}_m{$mode}.txt s11_db
    destroy all
  end
end
.endc
.end
