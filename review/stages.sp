alolin two-tone IIP3 per stage

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.csparam table_code = code
.include benches/fixture.spice

* two -30 dBm tones, 20 mV EMF peak each
vtone1 emf mid dc 0 sin(0 20m 2.43e9)
vtone2 mid 0 dc 0 sin(0 20m 2.45e9)
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
print table_code

* tank node d feeds the follower, x is the cascode node
save v(rfout) v(xdut.xwiring.d) v(xdut.xwiring.x)
tran 4p 120n 0 4p
write stages.raw v(rfout) v(xdut.xwiring.d) v(xdut.xwiring.x)

* auxiliary off
alterparam code = 0
reset
tran 4p 120n 0 4p
write stages_c0.raw v(rfout) v(xdut.xwiring.d) v(xdut.xwiring.x)
.endc
.end
