* ticvane stability testbench: two-port S-parameters in all 256 code and mode states
.include @HEADER@
.include @NETLIST@
.include @ROOT@/passives/@COIL@.spice
.include @ROOT@/benches/setup.spice
.param tramp=10n vstart={vdd} hg0={vdd} hg1={vdd} thg=1

* port 1 at the source plane, port 2 at the mixer gates, 100 ohm differential through ideal baluns
VP1 p1 0 dc 0 ac 1 portnum 1 z0 100
EB1 srcp srcn p1 0 1
FB1 p1 0 EB1 -1
RB1 srcn 0 1G
VP2 p2 0 dc 0 ac 1 portnum 2 z0 100
EB2 outp outn p2 0 1
FB2 p2 0 EB2 -1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell mkdir -p sp
setplot const
let fcode = 0
while fcode < 16
  let bcode = 0
  while bcode < 8
    foreach mode 1 0
      setplot const
      let hgmode = $mode
      @CODES@
      sp dec 20 0.1G 10G
      wrdata sp/wide_{$&fcode}_{$&bcode}_{$mode}.txt s_1_1 s_1_2 s_2_1 s_2_2
      destroy all
      sp lin 41 2.40G 2.48G
      wrdata sp/band_{$&fcode}_{$&bcode}_{$mode}.txt s_1_1 s_1_2 s_2_1 s_2_2
      destroy all
    end
    setplot const
    let bcode = bcode + 1
  end
  let fcode = fcode + 1
end
.endc
.end
