alolin model at tt: two -30 dBm tones into the 150 fF load

* compiled model and the tt parameters, both built by make; run from the project root
.control
pre_osdi build/model/alolin_lna.osdi
.endc
.include build/model/alolin_lna_tt.spice

* two tones of 20 mV EMF peak each, -30 dBm available from 50 ohm
vtone1 emf mid dc 0 sin(0 20m 2.43e9)
vtone2 mid 0 dc 0 sin(0 20m 2.45e9)
rsrc emf rfin 50
nlna rfin rfout 0 alolin
cload rfout 0 150f

* IM3 needs tight tolerances; the gate bias network settles over about 100 ns, so the
* last 100 ns of 320 ns are measured
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save v(rfout)
tran 4p 320n 0 4p
write build/model/alolin_lna_tt.raw v(rfout)
.endc
.end
