* stand-in alolin cells with a known third-order term per code

* gate divider, code voltage onto ga
.subckt alolin_network g_ext g ga s d vbm vba wake wakeb vcas vdd vss
rin g_ext g 1
rgate g vss 50
rba vba ga 1k
rbm vbm vss 1meg
rcas vcas vss 1meg
.ends alolin_network

* cubic transconductance, least third-order term at code 5
.subckt alolin_rfcore g ga x s sa d vbm_o vrep vcas vdd vss
bcore d vss i = 0.01*v(g) + 0.03*(abs(v(ga) - 5) + 0.5)*v(g)*v(g)*v(g)
rga ga vss 1g
rx x vss 1meg
rsa sa s 1
rvbm vbm_o vss 1meg
rvrep vrep vss 1meg
.ends alolin_rfcore

.subckt alolin_bias iref en vbm_o vbn vrep ilad vcas vdd vss
rref iref vss 1k
rvbn vbn vss 1meg
rilad ilad vss 1meg
rvcas vcas vss 1meg
.ends alolin_bias

* code as a voltage, one volt a step
.subckt alolin_ladder vrep ilad vba_o wake wakeb en b0 b1 b2 b3 vdd vss
bcode vba_o vss v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/v(vdd)
.ends alolin_ladder

.subckt alolin_buffer in out vbn vdd vss
eout out vss in vdd 1
.ends alolin_buffer
