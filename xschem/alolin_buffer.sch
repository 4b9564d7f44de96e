v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_buffer: source follower} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Msf L=0.15 W=120 nf=24 mult=1 ad=17.4 pd=126.96 as=18.85 ps=137.54 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -150 {lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 20 -70 20 -50 {lab=out}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 sig_type=std_logic lab=out}
N -20 -100 -40 -100 {lab=in}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l8 sig_type=std_logic lab=in}
N 20 -100 40 -100 {lab=vss}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {Msf follower: 1.6 mA, since the 150 fF load draws a third of its bias at -30 dBm; 120 um keeps its gate-source swing, and so its IM3, low} 60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Msk L=1 W=60 nf=20 mult=1 ad=8.7 pd=65.8 as=9.57 ps=72.38 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 120 20 100 {lab=out}
C {devices/lab_pin.sym} 20 100 0 0 {name=l10 sig_type=std_logic lab=out}
N 20 180 20 200 {lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l11 sig_type=std_logic lab=vss}
N -20 150 -40 150 {lab=vbn}
C {devices/lab_pin.sym} -40 150 0 1 {name=l12 sig_type=std_logic lab=vbn}
N 20 150 40 150 {lab=vss}
C {devices/lab_pin.sym} 40 150 0 0 {name=l13 sig_type=std_logic lab=vss}
T {Msk sink: 100 times Mbn, 1 um long for low gm and so low noise into rfout} 60 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 150 0 0 {name=Cbyp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N -250 120 -250 100 {lab=vbn}
C {devices/lab_pin.sym} -250 100 0 0 {name=l14 sig_type=std_logic lab=vbn}
N -250 180 -250 200 {lab=vss}
C {devices/lab_pin.sym} -250 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Cbyp: filters the diode's noise off the sink gate} -190 130 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -400 400 0 0 {name=Cw0 gnd=vss value=5f m=1}
N -400 390 -400 370 {lab=in}
C {devices/lab_pin.sym} -400 370 0 0 {name=l16 sig_type=std_logic lab=in}
C {devices/parax_cap.sym} -330 400 0 0 {name=Cw1 gnd=vss value=10f m=1}
N -330 390 -330 370 {lab=out}
C {devices/lab_pin.sym} -330 370 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/parax_cap.sym} -260 400 0 0 {name=Cw2 gnd=vss value=2f m=1}
N -260 390 -260 370 {lab=vbn}
C {devices/lab_pin.sym} -260 370 0 0 {name=l18 sig_type=std_logic lab=vbn}
