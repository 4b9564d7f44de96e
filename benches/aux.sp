alolin auxiliary degeneration

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* bias feeds joined through an offset source on vba
rsrc rfin 0 50
xdut rfin rfout vdd vdd 0 iref en b0 b1 b2 b3 vbm vbm vba_o vba alolin_wiring
voff3 vba vba_o dc 0 ac 1
cload rfout 0 150f

.control
op
let raux_mv = (v(xdut.sa) - v(xdut.s)) * 1000
print raux_mv

* local loop gain of M3 and Raux: drop across Raux over M3's gate-source swing
ac lin 1 1e3 1e3
let loop_gain = mag(v(xdut.sa) - v(xdut.s)) / mag(v(xdut.ga) - v(xdut.sa))
print loop_gain
.endc
.end
