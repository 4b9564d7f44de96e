alolin model blocks: bias point and device sweeps

.include @HEADER@
@CONDITIONS@
.include @NETLIST@
.include @ROOT@/spice/alolin_lna.spice
.include @ROOT@/spice/trim.spice
.include @ROOT@/benches/fixture.spice

* source and load as in the sign-off benches
vsrc emf 0 dc 0
rsrc emf rfin 50
cload rfout 0 150f

* bias feeds opened by an offset source each
xdut rfin rfout vdd vddb 0 iref en b0 b1 b2 b3 vbm_o vbm vba_o vba alolin_wiring

* follower's current through the buffer's supply pin
vfollower vdd vddb 0
voff1 vbm vbm_o 0
voff3 vba vba_o 0

* circuit temperature as a node, read back beside the supply and code pins
btemp temperature 0 v=temper

* tight tolerances: the cubic term is about 1 % of the current over the fit
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
set num_threads=1
@CODE@

* Drop the HSPICE compatibility that the kit needed to be read: under it ngspice solves
* every DC sweep point from scratch, with about nine times the iterations.
unset ngbehavior
source @ROOT@/benches/compat.ngs

* bias point of every node the blocks are held at
save all
op
let core = i(l.xdut.xls.l1)
let supply = v(vdd)
let follower = i(vfollower)
write model_op.raw supply core follower v(temperature) v(b0) v(b1) v(b2) v(b3) v(xdut.g_ext) v(xdut.g) v(xdut.ga) v(xdut.x) v(xdut.s) v(xdut.sa) v(xdut.d) v(rfout) v(xdut.vbn) v(vbm) v(vba) v(xdut.vrep) v(xdut.vcas) v(iref) v(xdut.ilad)
destroy all

* sweep each gate offset alone; Ls carries the core current and Raux's drop gives M3's share
save i(l.xdut.xls.l1) v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.x)
dc voff1 @SWEEP_OFFSET@
let core = i(l.xdut.xls.l1)
write model_m1.raw core v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.x)
destroy all
dc voff3 @SWEEP_OFFSET@
let core = i(l.xdut.xls.l1)
write model_m3.raw core v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.x)
.endc
.end
