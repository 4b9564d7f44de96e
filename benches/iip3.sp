alolin two-tone IIP3

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* two -30 dBm tones, 20 mV EMF peak each
vtone1 emf mid dc 0 sin(0 20m 2.43e9)
vtone2 mid 0 dc 0 sin(0 20m 2.45e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* code on the pins, printed so that an explicit code shows
bcode code 0 v=(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/v(vdd)

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
* Drop the HSPICE compatibility that the kit needed to be read: under it each time step
* costs about a tenth more, for the same waveform.
unset ngbehavior
source benches/compat.ngs

save v(rfout) v(code)
tran 4p 70n 0 4p
meas tran code avg v(code) from=1n to=2n
write iip3.raw v(rfout)
.endc
.end
