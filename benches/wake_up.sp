alolin wake-up from power-down

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* wake = 1: en and the reference rise with 100 ns edges from t_edge, and the tone
* starts at t_tone; wake = 0: the settled reference, tone from t_lead
.param wake = 1 t_edge = 10n t_tone = 1.93u t_lead = 5n
.param t_on = {wake > 0.5 ? t_tone : t_lead}
.param en_low = {wake > 0.5 ? 0 : vdd} iref_low = {wake > 0.5 ? 0 : 1}
vdd vdd 0 {vdd}
ven en 0 pwl(0 {en_low} {t_edge} {en_low} {t_edge + 100n} {vdd})

* The reference is 10 uA with a compliance to vdd, as a mirror's output would have.
* An ideal source would drive the open iref pin to tens of volts while en is still low.
vramp ramp 0 pwl(0 {iref_low} {t_edge} {iref_low} {t_edge + 100n} 1)
bref vdd iref i = 10u * v(ramp) * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* drive -40 dBm at 2.44 GHz, 6.325 mV EMF peak, from t_on
vtone emf 0 dc 0 sin(0 6.325m 2.44e9 {t_on})
rsrc emf rfin 50
xdut rfin rfout vdd vddb 0 iref en b0 b1 b2 b3 vbm vbm vba vba alolin_wiring
vfollower vdd vddb 0
cload rfout 0 150f

* tighten the tolerance so that the steps resolve the tone
.options reltol=1e-4

.control
unset ngbehavior
source benches/compat.ngs
save v(rfout) v(iref) v(vbm) v(vba) v(xdut.ga) v(xdut.g) v(xdut.vcas) v(xdut.vrep) v(en)

* take the settled state with en high, then run the tone alone from it
alterparam wake = 0
reset
op
write wake_up_op.raw v(iref) v(vbm) v(vba) v(xdut.ga) v(xdut.g) v(xdut.vcas) v(xdut.vrep)
tran 5p 75n 0 5n
write wake_up_ref.raw v(rfout) v(vba) v(xdut.ga)

* wake up from power-down, the tone on for the last 70 ns
alterparam wake = 1
reset
tran 1n 2u 0 5n
write wake_up.raw v(rfout) v(iref) v(vbm) v(vba) v(xdut.ga) v(xdut.g) v(xdut.vcas) v(xdut.vrep) v(en)
.endc
.end
