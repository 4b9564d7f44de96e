v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_core: cascode core} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=g_ext}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=s}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=d}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vbm}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=50 nf=10 mult=1 ad=7.25 pd=52.9 as=8.7 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=x}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l9 sig_type=std_logic lab=x}
N 20 30 20 50 {lab=s}
C {devices/lab_pin.sym} 20 50 0 0 {name=l10 sig_type=std_logic lab=s}
N -20 0 -40 0 {lab=g}
C {devices/lab_pin.sym} -40 0 0 1 {name=l11 sig_type=std_logic lab=g}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M1 main: 5 um fingers; at 1.6 mA (gm/Id 9.5) its g3 is negative, near its trough} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=150 nf=30 mult=1 ad=21.75 pd=158.7 as=23.2 ps=169.3 nrd=0.001933 nrs=0.001933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=d}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l13 sig_type=std_logic lab=d}
N 20 -170 20 -150 {lab=x}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l14 sig_type=std_logic lab=x}
N -20 -200 -40 -200 {lab=vdd}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 20 -200 40 -200 {lab=vss}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M2 cascode: three times M1, low overdrive keeps the IM3 of x small} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 200 0 0 {name=Cdc model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N -250 170 -250 150 {lab=g_ext}
C {devices/lab_pin.sym} -250 150 0 0 {name=l17 sig_type=std_logic lab=g_ext}
N -250 230 -250 250 {lab=g}
C {devices/lab_pin.sym} -250 250 0 0 {name=l18 sig_type=std_logic lab=g}
T {Cdc input block: 3.6 pF, under 10% of the match's reactance} -190 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 200 0 0 {name=Cex model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 250 170 250 150 {lab=g}
C {devices/lab_pin.sym} 250 150 0 0 {name=l19 sig_type=std_logic lab=g}
N 250 230 250 250 {lab=s}
C {devices/lab_pin.sym} 250 250 0 0 {name=l20 sig_type=std_logic lab=s}
T {Cex: sets Ct so that Lg of 12.5 nH resonates it; a smaller Ct raises the input Q and lowers NF} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -250 0 0 {name=Ct model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 250 -280 250 -300 {lab=d}
C {devices/lab_pin.sym} 250 -300 0 0 {name=l21 sig_type=std_logic lab=d}
N 250 -220 250 -200 {lab=vss}
C {devices/lab_pin.sym} 250 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Ctank: resonates Ld at 2.44 GHz with the buffer and M2 drain} 310 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 550 -250 0 0 {name=Rsh W=2 L=3 model=res_high_po spiceprefix=X mult=1}
N 530 -250 510 -250 {lab=vss}
C {devices/lab_pin.sym} 510 -250 0 1 {name=l23 sig_type=std_logic lab=vss}
N 550 -280 550 -300 {lab=vdd}
C {devices/lab_pin.sym} 550 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 550 -220 550 -200 {lab=d}
C {devices/lab_pin.sym} 550 -200 0 0 {name=l25 sig_type=std_logic lab=d}
T {Rsh: 680 Ohm loads the tank to Q near 5 so that corners keep the band} 610 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -250 -100 0 0 {name=Rb W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N -270 -100 -290 -100 {lab=vss}
C {devices/lab_pin.sym} -290 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
N -250 -130 -250 -150 {lab=vbm}
C {devices/lab_pin.sym} -250 -150 0 0 {name=l27 sig_type=std_logic lab=vbm}
N -250 -70 -250 -50 {lab=g}
C {devices/lab_pin.sym} -250 -50 0 0 {name=l28 sig_type=std_logic lab=g}
T {Rb main gate bias: 22 kOhm, its noise at the gate under 1% of the total} -190 -120 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -400 450 0 0 {name=Cw0 gnd=vss value=10f m=1}
N -400 440 -400 420 {lab=g_ext}
C {devices/lab_pin.sym} -400 420 0 0 {name=l29 sig_type=std_logic lab=g_ext}
C {devices/parax_cap.sym} -330 450 0 0 {name=Cw1 gnd=vss value=10f m=1}
N -330 440 -330 420 {lab=g}
C {devices/lab_pin.sym} -330 420 0 0 {name=l30 sig_type=std_logic lab=g}
C {devices/parax_cap.sym} -260 450 0 0 {name=Cw2 gnd=vss value=10f m=1}
N -260 440 -260 420 {lab=s}
C {devices/lab_pin.sym} -260 420 0 0 {name=l31 sig_type=std_logic lab=s}
C {devices/parax_cap.sym} -190 450 0 0 {name=Cw3 gnd=vss value=20f m=1}
N -190 440 -190 420 {lab=x}
C {devices/lab_pin.sym} -190 420 0 0 {name=l32 sig_type=std_logic lab=x}
C {devices/parax_cap.sym} -120 450 0 0 {name=Cw4 gnd=vss value=20f m=1}
N -120 440 -120 420 {lab=d}
C {devices/lab_pin.sym} -120 420 0 0 {name=l33 sig_type=std_logic lab=d}
C {devices/parax_cap.sym} -50 450 0 0 {name=Cw5 gnd=vss value=2f m=1}
N -50 440 -50 420 {lab=vbm}
C {devices/lab_pin.sym} -50 420 0 0 {name=l34 sig_type=std_logic lab=vbm}
