alolin S-parameters and stability

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* port 1 at rfin
vport1 emf1 0 dc 0 ac 1
rport1 emf1 p1 50
vm1 p1 rfin 0
xdut rfin rfout vdd vddb 0 iref en b0 b1 b2 b3 vbm vbm vba vba alolin_wiring

* follower's current through the buffer's supply pin
vfollower vdd vddb 0

* port 2 through a bench DC block, the mixer load kept
cload rfout 0 150f
cblock rfout q2 100n
vm2 p2 q2 0
rport2 emf2 p2 50
vport2 emf2 0 dc 0 ac 0

.control
save v(p1) v(p2) i(vm1) i(vm2) i(vfollower)
op
let follower_ma = i(vfollower) * 1000
print follower_ma

* drive port 1, then port 2, each over the wide sweep and then over the band
* at 5 MHz steps with its edges, which the datasheet's .s2p files need
ac dec 200 10e6 10e9
write sp1.raw v(p1) v(p2) i(vm1) i(vm2)
ac lin 17 2.40e9 2.48e9
write sp1_band.raw v(p1) v(p2) i(vm1) i(vm2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 200 10e6 10e9
write sp2.raw v(p1) v(p2) i(vm1) i(vm2)
ac lin 17 2.40e9 2.48e9
write sp2_band.raw v(p1) v(p2) i(vm1) i(vm2)
.endc
.end
