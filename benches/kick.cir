* ticvane kick testbench: equal and opposite 100 ps current pulses into the tank from a settled point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/passives/@COIL@.spice
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={hglevel} hg1={hglevel} thg=1 hglevel={vdd}

* kick at 5 ns, 100 uA for 100 ps into OUTP and out of OUTN
IKP 0 outp pulse(0 100u 5n 10p 10p 100p 1)
IKN outn 0 pulse(0 100u 5n 10p 10p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const
let bcode = 7
let hgmode = 1
foreach fc 0 15
  foreach mode 1 0
    let level = $mode*@VDD@
    alterparam hglevel = $&level
    reset
    setplot const
    let fcode = $fc
    let hgmode = $mode
    @CODES@
    tran 2p 25n 0 4p
    let vd = v(outp) - v(outn)
    wrdata kick_{$fc}_{$mode}.txt vd
    destroy all
  end
end
.endc
.end
