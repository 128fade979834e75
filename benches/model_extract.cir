* ticvane model testbench, parameters: the core and its coil at the trimmed codes, rf pins held by sources
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @ROOT@/passives/package.spice
.include @ROOT@/benches/supply.spice
.include @ROOT@/benches/host.spice
.param lvss=0.3n
.param tramp=10n vstart={vdd} hg0={vdd} hg1={vdd} thg=1 en0={vdd} en1={vdd} ten=1

XCORE rfp rfn sp sn outp outn iref f0 f1 f2 f3 b0 b1 b2 hg en vddc vssc lna_core
XCOIL outp outn vddc vssc coil

* ports held by sources at the pins' own bias: the rf pins and sources at ground, the drains at the supply pin
* the sources carry the bias current in place of the chokes and the coil, 1.5 mV lower at the sources and
* 9 mV higher at the drains
VRP rfp 0 dc 0 ac 0
VRN rfn 0 dc 0 ac 0
VSP sp 0 dc 0 ac 0 sin(0 0 2.44G)
VSN sn 0 dc 0 ac 0 sin(0 0 2.44G 0 0 180)
VOP outp vddc dc 0 ac 0 sin(0 0 2.44G)
VON outn vddc dc 0 ac 0 sin(0 0 2.44G 0 0 180)

* short-circuit currents into the core at the sources and the drains, differential, for .noise
HIS nis 0 poly(2) VSP VSN 0 -0.5 0.5
HIO nio 0 poly(2) VOP VON 0 -0.5 0.5
HIX nix 0 poly(4) VSP VSN VOP VON 0 -0.5 0.5 -0.5 0.5

* the drains' current turned by -90 degrees at 2.44 GHz (1 F against 1/w), added to the sources'
FIQ 0 niq VOP -0.5
FIQN 0 niq VON 0.5
CIQ niq 0 {1/(6.283185307*2.44e9)}
RIQ niq 0 1e12
EIY niy 0 poly(2) nis 0 niq 0 0 1 1

* coil alone across its ends, centre tap at ac ground, for the loss that damps its common mode
XCOILT coilp coiln coilct 0 coil
VCT coilct 0 0
VCP coilp 0 dc 0 ac 0.5
VCN coiln 0 dc 0 ac 0.5 180

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let fcode = @FCODE@
let bcode = @BCODE@

* admittances in both modes, one port driven at a time
foreach mode 1 0
  foreach port r s o
    setplot const
    let hgmode = $mode
    @CODES@
    alter @vrp[acmag] = 0
    alter @vrn[acmag] = 0
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0
    alter @vop[acmag] = 0
    alter @von[acmag] = 0
    alter @v{$port}p[acmag] = 0.5
    alter @v{$port}n[acmag] = 0.5
    alter @v{$port}n[acphase] = 180
    ac lin @POINTS@ @FSTART@ @FSTOP@
    wrdata admittance_m{$mode}_{$port}.txt i(vrp) i(vrn) i(vsp) i(vsn) i(vop) i(von) i(vcp) i(vcn)
    destroy all
  end
end

* short-circuit noise at 2.44 GHz in high gain
setplot const
let hgmode = 1
@CODES@
alter @vrp[acmag] = 1
foreach out nis nio nix niy
  noise v({$out}) vrp lin 1 2.44G 2.44G
  setplot noise1
  let psd = onoise_spectrum^2
  wrdata noise_{$out}.txt psd
  destroy all
end

* large-signal runs: a forced sine at the sources, then at the drains in each mode
setplot const
let hgmode = 1
@CODES@
foreach swing @SWINGSIN@
  alter @vsp[sin] = [ 0 $swing 2.44G ]
  alter @vsn[sin] = [ 0 $swing 2.44G 0 0 180 ]
  tran @SWINGSTEP@ @TSTOP@ 0 @SWINGSTEP@
  wrdata swing_in_{$swing}.txt i(vsp) i(vsn) i(vop) i(von)
  destroy all
end
alter @vsp[sin] = [ 0 0 2.44G ]
alter @vsn[sin] = [ 0 0 2.44G 0 0 180 ]
foreach mode 1 0
  setplot const
  let hgmode = $mode
  @CODES@
  alter @vhg[pwl] = [ 0 $&level 1 $&level ]
  if hgmode = 1
    set swings = ( @SWINGSHG@ )
  else
    set swings = ( @SWINGSLG@ )
  end
  foreach swing $swings
    alter @vop[sin] = [ 0 $swing 2.44G ]
    alter @von[sin] = [ 0 $swing 2.44G 0 0 180 ]
    tran @SWINGSTEP@ @TSTOP@ 0 @SWINGSTEP@
    wrdata swing_out_m{$mode}_{$swing}.txt i(vop) i(von)
    destroy all
  end
end
.endc
.end
