alolin model blocks: admittances and device laws at the bias point

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
.include @ROOT@/spice/alolin_lna.spice
vdd vdd 0 {vdd}

* core with every port held at its bias
xcore cg cga cx cs csa cd cvbm cvrep cvcas vdd 0 alolin_rfcore
vcg cg 0 dc @G@ ac 0
vcga cga 0 dc @GA@ ac 0
vcx cx 0 dc @X@ ac 0
vcs cs 0 dc @S@ ac 0
vcsa csa 0 dc @SA@ ac 0
vcd cd 0 dc @D@ ac 0
vcvbm cvbm 0 dc @VBM@
vcvrep cvrep 0 dc @VREP@
vcvcas cvcas 0 dc @VCAS@

* network with every port held at its bias
xnetwork ng_ext ng nga ns nd nvbm nvba 0 vdd nvcas vdd 0 alolin_network
vng_ext ng_ext 0 dc @G_EXT@ ac 0
vng ng 0 dc @G@ ac 0
vnga nga 0 dc @GA@ ac 0
vns ns 0 dc @S@ ac 0
vnd nd 0 dc @D@ ac 0
vnvbm nvbm 0 dc @VBM@
vnvba nvba 0 dc @VBA@
vnvcas nvcas 0 dc @VCAS@

* bias and ladder held at their bias; they only keep the whole circuit's instance order, so
* that each device below takes its own mismatch draw of the sample
xbias biref vdd bvbm_o bvbn_o bvrep bilad bvcas vdd 0 alolin_bias
vbiref biref 0 dc @IREF@
vbvbm_o bvbm_o 0 dc @VBM@
vbvbn_o bvbn_o 0 dc @VBN@
vbvrep bvrep 0 dc @VREP@
vbilad bilad 0 dc @ILAD@
vbvcas bvcas 0 dc @VCAS@
xladder lvrep lilad lvba_o lwake lwakeb vdd lb0 lb1 lb2 lb3 vdd 0 alolin_ladder
vlvrep lvrep 0 dc @VREP@
vlilad lilad 0 dc @ILAD@
vlvba_o lvba_o 0 dc @VBA@
vlb0 lb0 0 dc @B0@
vlb1 lb1 0 dc @B1@
vlb2 lb2 0 dc @B2@
vlb3 lb3 0 dc @B3@

* buffer with its input and output held
xbuffer bin bout bvbn bvddb 0 alolin_buffer
vfollower vdd bvddb 0
vbin bin 0 dc @D@ ac 0
vbout bout 0 dc @RFOUT@ ac 0
vbvbn bvbn 0 dc @VBN@

* coils, each to ground
xlg la 0 alolin_coil l={lgate}
vla la 0 dc 0 ac 0
xls lb 0 alolin_coil l={lsource}
vlb lb 0 dc 0 ac 0
xld lc 0 alolin_coil l={ldrain}
vlc lc 0 dc 0 ac 0

.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
set num_threads=1

* Drop the HSPICE compatibility that the kit needed to be read: under it ngspice solves
* every DC sweep point from scratch, with about nine times the iterations.
unset ngbehavior
source @ROOT@/benches/compat.ngs

* follower current at the bias, to compare with the whole circuit's draw, and the threshold
* shift that this sample drew for each transistor of the buffer, as the netlist names them
save i(vbout) i(vfollower)
op
let follower = i(vfollower)
@BUFFER_SHIFTS@
destroy all
save all

* admittance columns: the blocks share only ideal sources, so one port of each is driven at once
@ADMITTANCE_RUNS@

* gate capacitance slopes: gate rows at two offsets either side of the bias
alter @vcg[acmag] = 1
alter @vcg[dc] = @G_LOW@
ac lin 1 2.44e9 2.44e9
write model_cv_g_low.raw i(vcg) i(vcga) i(vcx) i(vcs) i(vcsa) i(vcd)
alter @vcg[dc] = @G_HIGH@
ac lin 1 2.44e9 2.44e9
write model_cv_g_high.raw i(vcg) i(vcga) i(vcx) i(vcs) i(vcsa) i(vcd)
alter @vcg[dc] = @G@
alter @vcg[acmag] = 0
alter @vcga[acmag] = 1
alter @vcga[dc] = @GA_LOW@
ac lin 1 2.44e9 2.44e9
write model_cv_ga_low.raw i(vcg) i(vcga) i(vcx) i(vcs) i(vcsa) i(vcd)
alter @vcga[dc] = @GA_HIGH@
ac lin 1 2.44e9 2.44e9
write model_cv_ga_high.raw i(vcg) i(vcga) i(vcx) i(vcs) i(vcsa) i(vcd)
alter @vcga[dc] = @GA@
alter @vcga[acmag] = 0

* device laws over gate and drain, coarse where a cubic needs few points: M1 and M3 against x,
* M2 against x and d
dc vcg @SWEEP_G@ vcx @SWEEP_X@
write model_m1_block.raw i(vcs) v(cg) v(cx)
dc vcga @SWEEP_GA@ vcx @SWEEP_X@
write model_m3_block.raw i(vcsa) v(cga) v(cx)
dc vcx @SWEEP_X_CASCODE@ vcd @SWEEP_D@
write model_cascode.raw i(vcd) v(cx) v(cd)

* follower law: at each output level, a sweep of the input about it over the gate-source swing
@FOLLOWER_SWEEPS@
.endc
.end
