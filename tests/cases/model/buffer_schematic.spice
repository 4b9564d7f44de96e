* alolin_buffer, schematic
.subckt alolin_buffer in out vbn vdd vss
XMsf vdd in out vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0 mult=1 m=1
XMsk out vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=60 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
XCbyp vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
Cw0 in vss 5f m=1
Cw1 out vss 10f m=1
Cw2 vbn vss 2f m=1
.ends alolin_buffer
