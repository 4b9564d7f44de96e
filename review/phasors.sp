alolin IM3 phasors over the auxiliary code

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0 part = 0 parts = 1
.csparam table_code = code
.csparam part = part
.csparam parts = parts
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

* every parts-th code from part, so that parallel runs share the codes
save v(rfout) v(xdut.xwiring.d)
let code = part
while code < 16
  alterparam code = $&code
  reset
  tran 4p 120n 0 4p
  write phasors_c{$&code}.raw v(rfout) v(xdut.xwiring.d)
  let code = code + parts
end
.endc
.end
