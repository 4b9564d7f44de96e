* alolin_buffer with its capacitors only
.subckt alolin_buffer in out vbn vdd vss
XCbyp vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
Cw0 in vss 5f m=1
Cw1 out vss 10f m=1
.ends alolin_buffer
