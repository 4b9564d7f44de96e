* The cells of bench sp
* alolin_rfcore from somewhere
.subckt alolin_rfcore g ga x s sa d vbm_o vrep vdd vss
X0 x g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
