alolin model blocks: the follower's law alone under two tones

* one copy of the fitted law a case, each with its capacitances and the mixer load
vtone1 in mid dc 0 sin(0 @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
@LAWS@

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save @OUTPUTS@
tran 4p 120n 0 4p
write @RAW@ @OUTPUTS@
.endc
.end
