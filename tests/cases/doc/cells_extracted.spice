* The cells of bench sp
* alolin_rfcore, extracted by Magic
.subckt alolin_rfcore g ga x s sa d vbm_o vrep vdd vss
X0 x g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* alolin_network
.subckt alolin_network g_ext g ga s d vbm vba vdd vss
Cw0 g_ext vss 10f
.ends
