alolin gain compression

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* one tone at 2.44 GHz, pin dBm of available power
.param pin = -10
.param tone_dbm = {pin}
.param emf = {sqrt(8 * 50 * 1e-3 * exp(ln(10) * tone_dbm / 10))}
vtone emf 0 dc 0 ac 1 sin(0 {emf} 2.44e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* tight tolerances, as in the two-tone benches
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
unset ngbehavior
source benches/compat.ngs

* small-signal reference at the tone
save v(emf) v(rfout)
ac lin 1 2.44e9 2.44e9
write p1db_ac.raw v(emf) v(rfout)

* the tone itself; the source's own waveform gives its level to the post
tran 4p 40n 0 4p
write p1db.raw v(emf) v(rfout)
.endc
.end
