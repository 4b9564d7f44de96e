* alolin_buffer, extracted by Magic
.subckt alolin_buffer in out vbn vdd vss
X0 vdd in out vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X2 out in vdd vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 vss vbn out vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=1
X4 vdd in out vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X5 vbn vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 out in vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58
+ as=0.725 ps=5.29 w=5 l=0.15
X7 out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
C0 in vss 5.12f
C1 out vss 10.4f
C2 vbn vss 2.03f
.ends

* alolin_buffer, schematic
.subckt alolin_buffer in out vbn vdd vss
XMsf vdd in out vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=3.19 pd=21.16 ps=23.42 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMsk out vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=9 nf=3 ad=1.305 pd=9.87 as=1.74 ps=13.16 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 mult=1 m=1
.ends alolin_buffer
