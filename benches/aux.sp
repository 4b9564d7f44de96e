alolin auxiliary degeneration

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

rsrc rfin 0 50
xdut rfin rfout vdd 0 iref b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

.control
op

* local loop gain of M3 and Raux at the corner's code
let aux_a = @m.xdut.xwiring.xaux.xm3.msky130_fd_pr__nfet_01v8[id]
let aux_gm = @m.xdut.xwiring.xaux.xm3.msky130_fd_pr__nfet_01v8[gm]
let raux_v = v(xdut.xwiring.xaux.sa) - v(xdut.xwiring.s)
let aux_ua = aux_a * 1e6
let raux_mv = raux_v * 1000
let loop_gain = aux_gm * raux_v / aux_a
print aux_ua raux_mv loop_gain
.endc
.end
