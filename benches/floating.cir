* ticvane code pins: trim, then each code pin and HG in turn at 0, half and full supply, the others at their codes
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
set ftrim = "$&fcode"
set btrim = "$&bcode"

foreach pin vf0 vf1 vf2 vf3 vb0 vb1 vb2 vhg
  foreach percent 0 50 100
    setplot const
    let fcode = $ftrim
    let bcode = $btrim
    let hgmode = 1
    @CODES@
    let level = $percent*@VDD@/100
    alter $pin dc = $&level
    op
    let idd = -i(vdd)
    echo "idd_{$pin}_{$percent} = $&idd"
    destroy all
    ac lin 101 2.2G 2.7G
    let gain_db = db((v(outp) - v(outn))/0.5)
    wrdata floating_{$pin}_{$percent}.txt gain_db
    destroy all
  end
end
.endc
.end
