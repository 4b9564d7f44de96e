alolin transistor two-tone for the model's comparison

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
.include @ROOT@/spice/alolin_lna.spice
.include @ROOT@/spice/trim.spice
.include @ROOT@/benches/fixture.spice

* two tones of equal available power
vtone1 emf mid dc 0 sin(0 @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
@CODE@

* Drop the HSPICE compatibility that the kit needed to be read: under it each time step
* costs about a tenth more, for the same waveform.
unset ngbehavior
source @ROOT@/benches/compat.ngs

save v(rfout)
tran 4p 70n 0 4p
write transistor_tran.raw v(rfout)
.endc
.end
