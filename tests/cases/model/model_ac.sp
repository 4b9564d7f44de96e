alolin model small-signal gain

.control
pre_osdi @OSDI@
.endc

* one source in 50 ohm, the two-tone load
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
nlna rfin rfout 0 alolin
.model alolin alolin_lna @PARAMS@
cload rfout 0 150f

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save v(rfout) v(rfin)
ac lin 1 2.44e9 2.44e9
write model_ac.raw v(rfout) v(rfin)
.endc
.end
