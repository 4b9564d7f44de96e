alolin IIP3 gain of the auxiliary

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

* tight tolerances: the default reltol moves IM3 by over 1 dB
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
* Drop the HSPICE compatibility that the kit needed to be read: under it each time step
* costs about a tenth more, for the same waveform.
unset ngbehavior
source benches/compat.ngs

save v(rfout)
tran 4p 70n 0 4p
write ds_code.raw v(rfout)

* auxiliary off: code 0, the netlist read again in the kit's mode
set ngbehavior=hsa
source benches/compat.ngs
alterparam code = 0
reset
unset ngbehavior
source benches/compat.ngs
op
let raux_code0_uv = (v(xdut.xwiring.sa) - v(xdut.xwiring.s)) * 1e6
print raux_code0_uv
save v(rfout)
tran 4p 70n 0 4p
write ds_code0.raw v(rfout)
.endc
.end
