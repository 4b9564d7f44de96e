alolin_rfcore gate impedance at 2.44 GHz

.param vdd = 1.8

* bias point: sources at 0, x near its operating point, the cascode on vcas
vdd vdd 0 {vdd}
vd d 0 {vdd}
vx x 0 0.45
vs s 0 0
vsa sa 0 0
vbm vbm_o 0 0
vrep vrep 0 0

* gate biases through 1 H, so that each gate sees only its ac current source
vgbias gbias 0 0.6
lg gbias g 1
igate 0 g dc 0 ac 1
vgabias gabias 0 0.45
lga gabias ga 1
iaux 0 ga dc 0 ac 0
vcasbias casbias 0 1.3
lcas casbias vcas 1
icas 0 vcas dc 0 ac 0

xdut g ga x s sa d vbm_o vrep vcas vdd 0 alolin_rfcore

.control
ac lin 1 2.44e9 2.44e9
let re_g = real(v(g))
let im_g = imag(v(g))
print re_g im_g
alter igate acmag = 0
alter iaux acmag = 1
ac lin 1 2.44e9 2.44e9
let re_ga = real(v(ga))
let im_ga = imag(v(ga))
print re_ga im_ga
alter iaux acmag = 0
alter icas acmag = 1
ac lin 1 2.44e9 2.44e9
let re_vcas = real(v(vcas))
let im_vcas = imag(v(vcas))
print re_vcas im_vcas
.endc
.end
