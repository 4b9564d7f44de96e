alolin model two-tone

.control
pre_osdi @OSDI@
.endc

* two tones of equal available power
vtone1 emf mid dc 0 sin(0 @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
rsrc emf rfin 50
nlna rfin rfout 0 alolin
.model alolin alolin_lna @PARAMS@
cload rfout 0 150f

* tolerances as in the transistor two-tone; the run is longer, because the gate bias
* network settles over about 100 ns and its drift would set the floor under a deep null
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save v(rfout) v(nlna#g) v(nlna#s) v(nlna#ga) v(nlna#sa)
tran 4p @STOP@ 0 4p
write @RAW@ v(rfout) v(nlna#g) v(nlna#s) v(nlna#ga) v(nlna#sa)
.endc
.end
