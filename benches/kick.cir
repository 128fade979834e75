* ticvane kick testbench: 100 ps current pulses into the tank from a settled point, differential and common mode
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/benches/setup.spice
.include @ROOT@/benches/source.spice
.param tramp=10n vstart={vdd} vtone=0 hg0={hglevel} hg1={hglevel} thg=1 hglevel={vdd} kdiff=100u kcm=0 en0={vdd} en1={vdd} ten=1

* differential kick at 5 ns, kdiff into OUTP and out of OUTN
IKP 0 outp pulse(0 {kdiff} 5n 10p 10p 100p 1)
IKN outn 0 pulse(0 {kdiff} 5n 10p 10p 100p 1)

* common-mode kick at 5 ns, kcm into each of OUTP and OUTN, returned through the die ground
ICP vssc outp pulse(0 {kcm} 5n 10p 10p 100p 1)
ICN vssc outn pulse(0 {kcm} 5n 10p 10p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const
let bcode = 7
let hgmode = 1
* kind 0 is the differential kick, 1 the common-mode one
foreach kind 0 1
  setplot const
  let common = $kind
  if common > 0.5
    alterparam kdiff = 0
    alterparam kcm = 100u
  else
    alterparam kdiff = 100u
    alterparam kcm = 0
  end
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
      if common > 0.5
        let vd = (v(outp) + v(outn))/2 - v(vssc)
      else
        let vd = v(outp) - v(outn)
      end
      wrdata kick_{$kind}_{$fc}_{$mode}.txt vd
      destroy all
    end
  end
end
.endc
.end
