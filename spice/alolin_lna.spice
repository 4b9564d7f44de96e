* alolin top level

* coil with Q of 8 at 2.44 GHz
.subckt alolin_coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/8}
.ends alolin_coil

* coil values; Lg of 7.25 nH centres the match on the redrawn core's gate capacitance
.param lgate = 7.25n lsource = 0.8n ldrain = 3n

* cells, coils and both sides of each bias feed
* the buffer's supply is a pin of its own, so that a bench reads the follower's current there
.subckt alolin_wiring rfin rfout vdd vddb vss iref en b0 b1 b2 b3 vbm_o vbm vba_o vba
xlg rfin g_ext alolin_coil l={lgate}
xls s vss alolin_coil l={lsource}
xld vdd d alolin_coil l={ldrain}
xrfcore g ga x s sa d vbm_o vrep vcas vdd vss alolin_rfcore
xnetwork g_ext g ga s d vbm vba wake wakeb vcas vdd vss alolin_network
xbias iref en vbm_o vbn vrep ilad vcas vdd vss alolin_bias
xladder vrep ilad vba_o wake wakeb en b0 b1 b2 b3 vdd vss alolin_ladder
xbuffer d rfout vbn vddb vss alolin_buffer
.ends alolin_wiring

* product: bias feeds and supplies joined
.subckt alolin_lna rfin rfout vdd vss iref en b0 b1 b2 b3
xwiring rfin rfout vdd vdd vss iref en b0 b1 b2 b3 vbm vbm vba vba alolin_wiring
.ends alolin_lna
