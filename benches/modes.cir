* ticvane mode check: coupling ratio of the cg pair and the input admittance in both modes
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

foreach mode 1 0
  setplot const
  let hgmode = $mode
  @CODES@
  ac lin 81 2.40G 2.48G
  let ratio_re = real(v(xcore.xpair.g1)/v(sp))
  let ratio_im = imag(v(xcore.xpair.g1)/v(sp))
  let zport = 100*(2*(v(srcp) - v(srcn))/v(vin))/(2 - 2*(v(srcp) - v(srcn))/v(vin))
  let y_re = real(1/zport)
  let y_im = imag(1/zport)
  wrdata modes_m{$mode}.txt ratio_re ratio_im y_re y_im
  destroy all
end
.endc
.end
