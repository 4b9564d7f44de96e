alolin model blocks: the follower alone under two tones

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
vdd vdd 0 {vdd}

* buffer held at both ends for its law, apart from the core so that its sweep stays short
xbufferdc bin bout bvbn vdd 0 alolin_buffer
vbin bin 0 dc @D@
vbout bout 0 dc @RFOUT@
vbvbn bvbn 0 dc @VBN@

* buffer driven at the tank node's bias, its bias gate held, the mixer load kept
vtone1 in mid dc @D@ sin(@D@ @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
xbuffer in out vbn vdd 0 alolin_buffer
vbn vbn 0 dc @VBN@
cload out 0 150f

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
dc vbin @SWEEP_IN@ vbout @SWEEP_OUT@
write model_follower.raw i(vbout) v(bin) v(bout)
destroy all
save v(out)
tran 4p 120n 0 4p
write model_follower_tran.raw v(out)
.endc
.end
