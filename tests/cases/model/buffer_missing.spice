* alolin_bias only
.subckt alolin_bias iref en vbm vbn vrep ilad vcas vdd vss
XMb1 vbm vbm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1
.ends alolin_bias
