* ticvane stability testbench: four-port S-parameters in all 256 code and mode states or in a given list
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @SETUP@
.include @FOURPORT@
.param tramp=10n vstart={vdd} hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

.control
set num_threads=1
set filetype=binary
shell mkdir -p sp
* the sweep names its vectors in capitals and save lowers the case of what it is given, so the list is set
* by setcs, to keep only these (every node at every frequency would cost a tenth of the run)
setcs sparams = ( S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4 )
save $sparams
* a state is numbered 16 F + 2 B + 1 - HG
foreach state @STATES@
  setplot const
  let fcode = floor($state/16)
  let bcode = floor($state/2) - 8*fcode
  let hgmode = 1 - $state + 2*floor($state/2)
  @CODES@
  @SWEEP@
  write sp/state_{$&fcode}_{$&bcode}_{$&hgmode}.raw @SPARAMS@
  destroy all
end
.endc
.end
