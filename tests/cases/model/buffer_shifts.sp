buffer threshold shifts, drawn and carried over

@HEADER@
.include @NETLIST@
vdd vdd 0 1.8
vin in 0 1.2
vbn vbn 0 0.6
xbuffer in out vbn vdd 0 alolin_buffer
rload out 0 2k

.control
set num_threads=1
@ALTERS@
op
let follower = -i(vdd)
@SHIFTS@
.endc
.end
