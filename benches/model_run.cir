* ticvane model testbench, model: the compiled model in place of the core and its coil
.include @HEADER@
.include @ROOT@/passives/package.spice
.include @ROOT@/passives/choke.spice
.include @ROOT@/passives/mixer_load.spice
.include @ROOT@/benches/supply.spice
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/routing.spice
.include @ROOT@/benches/source.spice
.include @CARDS@
.param lchoke=4n lvss=0.3n

* third-order products sit 50 to 80 dB under the tones, below the default tolerances' error
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-20
.param tramp=10n vstart={vdd} vtone=0 hg0={vdd} hg1={vdd} thg=1

NLNA rfp rfn sp sn outp outn vddc @CARD@

.control
@OSDI@
set num_threads=1
set wr_vecnames
set wr_singlescale

ac lin 101 2.2G 2.7G
let gain_db = db((v(outp) - v(outn))/0.5)
let sources_db = db((v(sp) - v(sn))/0.5)
wrdata model_gain.txt gain_db sources_db
destroy all

noise v(outp,outn) vin lin 41 2.40G 2.48G
setplot noise1
wrdata model_nf.txt inoise_spectrum
destroy all

* single tone, available power swept, each drive with the cubic terms of its own swings
@ONETONE@

* two tones, each of the same available power
foreach emf @EMFSTWO@
  alter @vin[sin] = [ 0 $emf @FLOW@ ]
  alter @vsecond[sin] = [ 0 $emf @FHIGH@ ]
  tran @STEPTWO@ @STOPTWO@ 0 @STEPTWO@
  let vd = v(outp) - v(outn)
  wrdata two_{$emf}.txt vd
  destroy all
end
.endc
.end
