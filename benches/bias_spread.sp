alolin M1 bias current

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* supply ramps from 0 in 5 us, code pins held at 0 so that M3 is off
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd iref 10u
ven en 0 pwl(0 0 5u {vdd})
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* the cells wired as in alolin_wiring, with the source coil returned through vls
rsrc rfin 0 50
xlg rfin g_ext alolin_coil l={lgate}
xls s ls_return alolin_coil l={lsource}
vls ls_return 0 0
xld vdd d alolin_coil l={ldrain}
xrfcore g ga x s sa d vbm vrep vcas vdd 0 alolin_rfcore
xnetwork g_ext g ga s d vbm vba wake wakeb vcas vdd 0 alolin_network
xbias iref en vbm vbn vrep ilad vcas vdd 0 alolin_bias
xladder vrep ilad vba wake wakeb en b0 b1 b2 b3 vdd 0 alolin_ladder
xbuffer d rfout vbn vdd 0 alolin_buffer
cload rfout 0 150f

.control
save i(vls) i(vdd) v(vdd) v(vcas) v(vbm)
tran 10n 8u 0 10n
meas tran m1_a avg i(vls) from=7u to=8u
meas tran supply_a avg i(vdd) from=7u to=8u
meas tran vcas_v avg v(vcas) from=7u to=8u
meas tran vbm_v avg v(vbm) from=7u to=8u
let m1_ma = m1_a * 1000
let supply_ma = -supply_a * 1000
print m1_ma supply_ma vcas_v vbm_v
.endc
.end
