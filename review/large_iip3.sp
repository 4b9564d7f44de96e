alolin two-tone IIP3 against level

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* two tones at 2.43 and 2.45 GHz, pin dBm of available power each
.param pin = -30
.param tone_dbm = {pin}
.param emf = {sqrt(8 * 50 * 1e-3 * exp(ln(10) * tone_dbm / 10))}
vtone1 emf mid dc 0 sin(0 {emf} 2.43e9)
vtone2 mid 0 dc 0 sin(0 {emf} 2.45e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* code on the pins, printed so that the record names it
bcode code 0 v=(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/v(vdd)

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
unset ngbehavior
source benches/compat.ngs

save v(emf) v(rfout) v(code)
tran 4p 70n 0 4p
meas tran code avg v(code) from=1n to=2n
write large_iip3.raw v(emf) v(rfout)
.endc
.end
