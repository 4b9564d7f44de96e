alolin power-down current and match

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* hold en low with the reference off, code pins at the corner's code
vdd vdd 0 {vdd}
iref vdd iref 0
ven en 0 0
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* drive port 1 at rfin for the match with en low
vport1 emf1 0 dc 0 ac 1
rport1 emf1 p1 50
vm1 p1 rfin 0
xdut rfin rfout vdd vddb 0 iref en b0 b1 b2 b3 vbm vbm vba vba alolin_wiring

* follower's current through the buffer's supply pin
vfollower vdd vddb 0
cload rfout 0 150f

.control
save i(vdd) i(vfollower) v(rfout) v(iref) v(vbm) v(vba) v(xdut.vcas) v(xdut.vrep) v(xdut.vbn) v(xdut.ga) v(xdut.g) v(p1)
op

* print the supply current, the follower's share and the rest state of the bias nets
let off_ua = -i(vdd) * 1e6
let follower_na = i(vfollower) * 1e9
let rfout_v = v(rfout)
let iref_v = v(iref)
let vbm_mv = v(vbm) * 1000
let vba_mv = v(vba) * 1000
let vcas_mv = v(xdut.vcas) * 1000
let vrep_mv = v(xdut.vrep) * 1000
let vbn_mv = v(xdut.vbn) * 1000
let ga_mv = v(xdut.ga) * 1000
print off_ua follower_na rfout_v iref_v vbm_mv vba_mv vcas_mv vrep_mv vbn_mv ga_mv

* read the match over the band from port 1's voltage, with a 1 V EMF
ac lin 17 2.36e9 2.52e9
let s11 = db(2 * v(p1) - 1)
meas ac s11_off_worst_db max s11 from=2.40e9 to=2.48e9
meas ac s11_off_2400_db find s11 at=2.40e9
meas ac s11_off_2420_db find s11 at=2.42e9
meas ac s11_off_2440_db find s11 at=2.44e9
meas ac s11_off_2460_db find s11 at=2.46e9
meas ac s11_off_2480_db find s11 at=2.48e9
write power_down_s11.raw v(p1)
.endc
.end
