v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_aux: derivative-superposition auxiliary} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vba}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=200 nf=20 mult=1 ad=29 pd=205.8 as=31.9 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=x}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 sig_type=std_logic lab=x}
N 20 30 20 50 {lab=sa}
C {devices/lab_pin.sym} 20 50 0 0 {name=l7 sig_type=std_logic lab=sa}
N -20 0 -40 0 {lab=ga}
C {devices/lab_pin.sym} -40 0 0 1 {name=l8 sig_type=std_logic lab=ga}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {M3 auxiliary: 20 fingers of 10 um keep 0.28 mA near weak inversion (gm/Id 19)} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 20 150 0 0 {name=Raux W=20 L=1 model=res_generic_po spiceprefix=X mult=1}
N 20 120 20 100 {lab=sa}
C {devices/lab_pin.sym} 20 100 0 0 {name=l10 sig_type=std_logic lab=sa}
N 20 180 20 200 {lab=s}
C {devices/lab_pin.sym} 20 200 0 0 {name=l11 sig_type=std_logic lab=s}
T {Raux: 2.5 Ohm, I*Raux near 0.5 mV keeps the g3 term growing with code} 80 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -150 0 0 {name=Cc model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
N -250 -180 -250 -200 {lab=g}
C {devices/lab_pin.sym} -250 -200 0 0 {name=l12 sig_type=std_logic lab=g}
N -250 -120 -250 -100 {lab=ga}
C {devices/lab_pin.sym} -250 -100 0 0 {name=l13 sig_type=std_logic lab=ga}
T {Cc: 4.6 pF, so M3 sees 0.95 of the M1 gate swing at 2.44 GHz} -190 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -250 150 0 0 {name=Rba W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N -270 150 -290 150 {lab=vss}
C {devices/lab_pin.sym} -290 150 0 1 {name=l14 sig_type=std_logic lab=vss}
N -250 120 -250 100 {lab=vba}
C {devices/lab_pin.sym} -250 100 0 0 {name=l15 sig_type=std_logic lab=vba}
N -250 180 -250 200 {lab=ga}
C {devices/lab_pin.sym} -250 200 0 0 {name=l16 sig_type=std_logic lab=ga}
T {Rba auxiliary gate bias: 43 kOhm, keeps its noise and the ladder off the gate at RF} -190 130 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -400 350 0 0 {name=Cw0 gnd=vss value=5f m=1}
N -400 340 -400 320 {lab=ga}
C {devices/lab_pin.sym} -400 320 0 0 {name=l17 sig_type=std_logic lab=ga}
C {devices/parax_cap.sym} -330 350 0 0 {name=Cw1 gnd=vss value=5f m=1}
N -330 340 -330 320 {lab=sa}
C {devices/lab_pin.sym} -330 320 0 0 {name=l18 sig_type=std_logic lab=sa}
