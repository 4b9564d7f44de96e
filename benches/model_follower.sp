alolin model blocks: the follower alone under two tones

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
vdd vdd 0 {vdd}

* buffer driven at the tank node's bias, its bias gate held, the mixer load kept
vtone1 in mid dc @D@ sin(@D@ @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
xbuffer in out vbn vddb 0 alolin_buffer
vfollower vdd vddb 0
vbn vbn 0 dc @VBN@
cload out 0 150f

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
* The buffer alone takes another mismatch draw than in the whole circuit, and holding the
* cells ahead of it through the transient costs about 45 s of CPU, so its transistors get
* the threshold shifts that the block deck drew, each transistor's only mismatch term.
@SHIFTS@
save v(out) i(vfollower)
op
let follower = i(vfollower)
write model_follower_op.raw follower
destroy all
save v(out)
tran 4p @STOP@ 0 4p
write model_follower_tran.raw v(out)
.endc
.end
