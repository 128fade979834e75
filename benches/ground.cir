* ticvane ground review: four-port S-parameters at the extreme codes against the inductance of the ground paddle
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/fourport.spice
.param tramp=10n vstart={vdd} hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set filetype=binary
shell mkdir -p sp
foreach ground @GROUNDS@
  alterparam lvss = $ground
  reset
  foreach fc 0 15
    foreach bc 0 7
      foreach mode 1 0
        setplot const
        let fcode = $fc
        let bcode = $bc
        let hgmode = $mode
        @CODES@
        @SWEEP@
        write sp/ground{$ground}_{$fc}_{$bc}_{$mode}.raw @SPARAMS@
        destroy all
      end
    end
  end
end
.endc
.end
