alolin model blocks: the follower alone under two tones

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
vdd vdd 0 {vdd}

* buffer driven at the tank node's bias, its bias gate held, the mixer load kept
* The whole circuit's cells ahead of the buffer would keep its mismatch draw, but holding
* the extracted core costs about 45 s of CPU a run, so this deck alone draws its own; only
* the follower's dynamic correction comes from it, its DC law from model_blocks.sp.
vtone1 in mid dc @D@ sin(@D@ @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
xbuffer in out vbn vdd 0 alolin_buffer
vbn vbn 0 dc @VBN@
cload out 0 150f

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save v(out) @m.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[id]
op
let follower = @m.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[id]
write model_follower_op.raw follower
destroy all
save v(out)
tran 4p @STOP@ 0 4p
write model_follower_tran.raw v(out)
.endc
.end
