* alolin_buffer built from a cell of its own
.subckt alolin_follower d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24 m=1
.ends alolin_follower
.subckt alolin_buffer in out vbn vdd vss
Xsf vdd in out vss alolin_follower
XMsk out vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=60 nf=20 m=1
.ends alolin_buffer
