alolin trim sweep at 27 C and 1.8 V

* corner models, then the trim conditions in place of the corner's own
.include @HEADER@
.temp 27
.param vdd = 1.8
.include @NETLIST@
.include @ROOT@/spice/alolin_lna.spice
.include @TABLE@
.include @ROOT@/benches/fixture.spice

* two -30 dBm tones, 20 mV EMF peak each
vtone1 emf mid dc 0 sin(0 20m 2.43e9)
vtone2 mid 0 dc 0 sin(0 20m 2.45e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* circuit temperature as a node, read back beside the supply and code pins
btemp temperature 0 v=temper

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
* write the table's own code as decoded at this trim_corner, with v(rfout) and i(vdd)
* to show the mismatch draw; v(rfout) is written as the scale, so it is not listed again
save v(rfout) v(vdd) v(temperature) v(b0) v(b1) v(b2) v(b3) i(vdd)
op
write trim_table.raw i(vdd) v(vdd) v(temperature) v(b0) v(b1) v(b2) v(b3)
destroy all

* sweep the codes in one run, so that a mismatch sample stays the same draw
* Each code's netlist is read again in the kit's mode, then that mode is dropped for the
* runs, because under it each time step costs about a tenth more for the same waveform.
foreach code @CODES@
  set ngbehavior=hsa
  source @ROOT@/benches/compat.ngs
  alterparam code = $code
  reset
  unset ngbehavior
  source @ROOT@/benches/compat.ngs
  save v(rfout) v(vdd) v(temperature) v(b0) v(b1) v(b2) v(b3)
  op
  write trim_op_c{$code}.raw v(vdd) v(temperature) v(b0) v(b1) v(b2) v(b3)
  destroy all
  tran 4p 70n 0 4p
  write trim_c{$code}.raw v(rfout)
  destroy all
end
.endc
.end
