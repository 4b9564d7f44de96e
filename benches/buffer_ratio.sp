alolin buffer sink to diode current ratio

.param vdd = 1.8

* the diode takes Mp2's current, the follower is held off and out sits at its operating point
vdd vdd 0 {vdd}
idiode vdd vbn 80u
vin in 0 0
vout out 0 0.9

xdut in out vbn vdd 0 alolin_buffer

.control
op
let sink_ua = -i(vout) * 1e6
let ratio = -i(vout) / 80u
let vbn_v = v(vbn)
print sink_ua ratio vbn_v
.endc
.end
