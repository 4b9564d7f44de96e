alolin supply power

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* supply ramps from 0 in 10 us, the code pins with it
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref 10u
ven en 0 pwl(0 0 10u {vdd})
vb0 b0 0 pwl(0 0 10u {vdd*bit0})
vb1 b1 0 pwl(0 0 10u {vdd*bit1})
vb2 b2 0 pwl(0 0 10u {vdd*bit2})
vb3 b3 0 pwl(0 0 10u {vdd*bit3})

rsrc emf rfin 50
vsrc emf 0 0
xdut rfin rfout vdd vddb 0 iref en b0 b1 b2 b3 vbm vbm vba vba alolin_wiring

* follower's current through the buffer's supply pin
vfollower vdd vddb 0
cload rfout 0 150f

.control
save i(vdd) v(vdd) v(rfout) i(vfollower)
tran 10n 16u 0 10n
meas tran supply_a avg i(vdd) from=14u to=16u
meas tran follower_a avg i(vfollower) from=14u to=16u
meas tran rfout_v avg v(rfout) from=14u to=16u
meas tran supply_v avg v(vdd) from=14u to=16u
let p_mw = -supply_a * supply_v * 1000
let follower_ma = follower_a * 1000
print p_mw follower_ma
.endc
.end
