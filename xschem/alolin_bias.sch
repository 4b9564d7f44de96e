v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_bias: reference and mirrors} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=vbm_o}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=vrep}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=ilad}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mref L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 170 -180 150 {lab=iref}
C {devices/lab_pin.sym} -180 150 0 0 {name=l8 sig_type=std_logic lab=iref}
N -180 230 -180 250 {lab=vss}
C {devices/lab_pin.sym} -180 250 0 0 {name=l9 sig_type=std_logic lab=vss}
N -220 200 -240 200 {lab=iref}
C {devices/lab_pin.sym} -240 200 0 1 {name=l10 sig_type=std_logic lab=iref}
N -180 200 -160 200 {lab=vss}
C {devices/lab_pin.sym} -160 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {Mref: 10 uA reference diode, long for matching} -140 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mn1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 170 120 150 {lab=pd0}
C {devices/lab_pin.sym} 120 150 0 0 {name=l12 sig_type=std_logic lab=pd0}
N 120 230 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 0 0 {name=l13 sig_type=std_logic lab=vss}
N 80 200 60 200 {lab=iref}
C {devices/lab_pin.sym} 60 200 0 1 {name=l14 sig_type=std_logic lab=iref}
N 120 200 140 200 {lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Mn1: 1:1, feeds the PMOS diode} 160 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mlad L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 170 420 150 {lab=ilad}
C {devices/lab_pin.sym} 420 150 0 0 {name=l16 sig_type=std_logic lab=ilad}
N 420 230 420 250 {lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l17 sig_type=std_logic lab=vss}
N 380 200 360 200 {lab=iref}
C {devices/lab_pin.sym} 360 200 0 1 {name=l18 sig_type=std_logic lab=iref}
N 420 200 440 200 {lab=vss}
C {devices/lab_pin.sym} 440 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Mlad: 1:1, 10 uA ladder current} 460 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=Mp0 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -170 -180 -150 {lab=pd0}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l20 sig_type=std_logic lab=pd0}
N -180 -230 -180 -250 {lab=vdd}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l21 sig_type=std_logic lab=vdd}
N -220 -200 -240 -200 {lab=pd0}
C {devices/lab_pin.sym} -240 -200 0 1 {name=l22 sig_type=std_logic lab=pd0}
N -180 -200 -160 -200 {lab=vdd}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {Mp0: PMOS diode, 10 uA; single fingers, as the PMOS bins break with nf} -140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mp1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -170 120 -150 {lab=vbm_o}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l24 sig_type=std_logic lab=vbm_o}
N 120 -230 120 -250 {lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 80 -200 60 -200 {lab=pd0}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l26 sig_type=std_logic lab=pd0}
N 120 -200 140 -200 {lab=vdd}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {Mp1: 23 uA to the M1 bias diode, 1:70 of M1 for 1.6 mA} 160 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mp2 L=1 W=12.5 nf=1 mult=1 ad=3.625 pd=25.58 as=3.625 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -170 420 -150 {lab=vbn}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l28 sig_type=std_logic lab=vbn}
N 420 -230 420 -250 {lab=vdd}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 380 -200 360 -200 {lab=pd0}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l30 sig_type=std_logic lab=pd0}
N 420 -200 440 -200 {lab=vdd}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {Mp2: about 15 uA to the follower-sink diode} 460 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mp3 L=1 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -170 720 -150 {lab=vrep}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l32 sig_type=std_logic lab=vrep}
N 720 -230 720 -250 {lab=vdd}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 680 -200 660 -200 {lab=pd0}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l34 sig_type=std_logic lab=pd0}
N 720 -200 740 -200 {lab=vdd}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {Mp3: about 28 uA, the replica's 18 uA plus the ladder's 10 uA} 760 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mbn L=1 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -30 420 -50 {lab=vbn}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l40 sig_type=std_logic lab=vbn}
N 420 30 420 50 {lab=vss}
C {devices/lab_pin.sym} 420 50 0 0 {name=l41 sig_type=std_logic lab=vss}
N 380 0 360 0 {lab=vbn}
C {devices/lab_pin.sym} 360 0 0 1 {name=l42 sig_type=std_logic lab=vbn}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {Mbn: follower-sink diode, 1:100 of the sink} 460 -20 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -500 400 0 0 {name=Cw0 gnd=vss value=2f m=1}
N -500 390 -500 370 {lab=iref}
C {devices/lab_pin.sym} -500 370 0 0 {name=l48 sig_type=std_logic lab=iref}
C {devices/parax_cap.sym} -430 400 0 0 {name=Cw1 gnd=vss value=2f m=1}
N -430 390 -430 370 {lab=pd0}
C {devices/lab_pin.sym} -430 370 0 0 {name=l49 sig_type=std_logic lab=pd0}
C {devices/parax_cap.sym} -360 400 0 0 {name=Cw2 gnd=vss value=2f m=1}
N -360 390 -360 370 {lab=vbm_o}
C {devices/lab_pin.sym} -360 370 0 0 {name=l50 sig_type=std_logic lab=vbm_o}
C {devices/parax_cap.sym} -290 400 0 0 {name=Cw3 gnd=vss value=2f m=1}
N -290 390 -290 370 {lab=vbn}
C {devices/lab_pin.sym} -290 370 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/parax_cap.sym} -220 400 0 0 {name=Cw4 gnd=vss value=2f m=1}
N -220 390 -220 370 {lab=vrep}
C {devices/lab_pin.sym} -220 370 0 0 {name=l52 sig_type=std_logic lab=vrep}
C {devices/parax_cap.sym} -150 400 0 0 {name=Cw5 gnd=vss value=2f m=1}
N -150 390 -150 370 {lab=ilad}
C {devices/lab_pin.sym} -150 370 0 0 {name=l53 sig_type=std_logic lab=ilad}
