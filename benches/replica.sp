alolin replica to auxiliary current ratio

.param vdd = 1.8

* supply, with x and d held together near the operating point of x, so that the cascode carries nothing
vdd vdd 0 {vdd}
vx x 0 0.7
vd d 0 0.7

* main device and its bias diode off, so that s returns the auxiliary current alone
vg g 0 0
vbm vbm_o 0 0
vs s 0 0

* replica feed, with the ladder's drop from vrep to ga taken ahead of the vrep pin
ifeed vdd feed 28u
vrep feed vrep 0
xdrop feed ga 0 sky130_fd_pr__res_high_po W=2 L=62
isink ga 0 10u

xdut g ga x s sa d vbm_o vrep vdd vdd 0 alolin_rfcore

.control
op
let aux_ua = i(vs) * 1e6
let replica_ua = i(vrep) * 1e6
let drop_mv = (v(feed) - v(ga)) * 1000
let ratio = i(vs) / i(vrep)
print aux_ua replica_ua drop_mv ratio
.endc
.end
