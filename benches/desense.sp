alolin blocker desensitisation

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* a -60 dBm tone at 2.44 GHz and two blockers of pblock dBm each
.param pblock = -20
.param emf_weak = {sqrt(8 * 50 * 1e-3 * exp(ln(10) * -60 / 10))}
.param blocker_dbm = {pblock}
.param emf_block = {sqrt(8 * 50 * 1e-3 * exp(ln(10) * blocker_dbm / 10))}
vweak emf mid1 dc 0 ac 1 sin(0 {emf_weak} 2.44e9)
vblock1 mid1 mid2 dc 0 sin(0 {emf_block} 2.35e9)
vblock2 mid2 0 dc 0 sin(0 {emf_block} 2.55e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* tight tolerances, as in the two-tone benches
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
unset ngbehavior
source benches/compat.ngs

* small-signal gain at the weak tone and at both blockers, 10 MHz apart
save v(emf) v(rfout)
ac lin 21 2.35e9 2.55e9
write desense_ac.raw v(emf) v(rfout)

tran 4p 70n 0 4p
write desense.raw v(emf) v(rfout)
.endc
.end
