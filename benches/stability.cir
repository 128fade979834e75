* ticvane stability testbench: four-port S-parameters in all 256 code and mode states
.include @HEADER@
.include @NETLIST@
.include @ROOT@/passives/@COIL@.spice
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/fourport.spice
.param tramp=10n vstart={vdd} hg0={vdd} hg1={vdd} thg=1

.control
set num_threads=1
set filetype=binary
shell mkdir -p sp
foreach fc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bc 0 1 2 3 4 5 6 7
    foreach mode 1 0
      setplot const
      let fcode = $fc
      let bcode = $bc
      let hgmode = $mode
      @CODES@
      @SWEEP@
      write sp/state_{$fc}_{$bc}_{$mode}.raw @SPARAMS@
      destroy all
    end
  end
end
.endc
.end
