v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_network: matching, tank and bias feeds} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=g_ext}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=ga}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=s}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=d}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=vbm}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=vba}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 -30 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cdc model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 0 -30 0 -50 {lab=g_ext}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l10 sig_type=std_logic lab=g_ext}
N 0 30 0 50 {lab=g}
C {devices/lab_pin.sym} 0 50 0 0 {name=l11 sig_type=std_logic lab=g}
T {Cdc input block: 3.6 pF, 18 Ohm at 2.44 GHz, taken into the match with Lg} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Ct model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 0 -230 0 -250 {lab=d}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l14 sig_type=std_logic lab=d}
N 0 -170 0 -150 {lab=vss}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Ctank: with Ld of 3 nH, the follower gate and M2 drain it peaks just above the band, so about 17 dB of gain reaches the follower and the high-capacitance corners keep the band} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=Rsh W=2 L=3 model=res_high_po mult=1 spiceprefix=X}
N 600 -230 600 -250 {lab=vdd}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 600 -170 600 -150 {lab=d}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l17 sig_type=std_logic lab=d}
N 580 -200 560 -200 {lab=vss}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Rsh: 680 Ohm loads the tank to Q near 5 so that corners keep the band} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rb W=0.35 L=20 model=res_high_po mult=1 spiceprefix=X}
N 600 -30 600 -50 {lab=vbm}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l19 sig_type=std_logic lab=vbm}
N 600 30 600 50 {lab=g}
C {devices/lab_pin.sym} 600 50 0 0 {name=l20 sig_type=std_logic lab=g}
N 580 0 560 0 {lab=vss}
C {devices/lab_pin.sym} 560 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {Rb main gate bias: 22 kOhm, its noise at the gate under 1% of the total} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cc model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
N 0 370 0 350 {lab=g}
C {devices/lab_pin.sym} 0 350 0 0 {name=l22 sig_type=std_logic lab=g}
N 0 430 0 450 {lab=ga}
C {devices/lab_pin.sym} 0 450 0 0 {name=l23 sig_type=std_logic lab=ga}
T {Cc: 4.6 pF, so M3 sees about 0.95 of the M1 gate-source swing at 2.44 GHz} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rba W=0.35 L=40 model=res_high_po mult=1 spiceprefix=X}
N 600 170 600 150 {lab=vba}
C {devices/lab_pin.sym} 600 150 0 0 {name=l24 sig_type=std_logic lab=vba}
N 600 230 600 250 {lab=ga}
C {devices/lab_pin.sym} 600 250 0 0 {name=l25 sig_type=std_logic lab=ga}
N 580 200 560 200 {lab=vss}
C {devices/lab_pin.sym} 560 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Rba auxiliary gate bias: 43 kOhm, keeps its noise and the ladder off the gate at RF} 660 180 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -400 600 0 0 {name=Cw0 gnd=vss value=10f m=1}
N -400 590 -400 570 {lab=g_ext}
C {devices/lab_pin.sym} -400 570 0 0 {name=l27 sig_type=std_logic lab=g_ext}
C {devices/parax_cap.sym} -330 600 0 0 {name=Cw1 gnd=vss value=10f m=1}
N -330 590 -330 570 {lab=g}
C {devices/lab_pin.sym} -330 570 0 0 {name=l28 sig_type=std_logic lab=g}
C {devices/parax_cap.sym} -260 600 0 0 {name=Cw2 gnd=vss value=10f m=1}
N -260 590 -260 570 {lab=s}
C {devices/lab_pin.sym} -260 570 0 0 {name=l29 sig_type=std_logic lab=s}
C {devices/parax_cap.sym} -190 600 0 0 {name=Cw3 gnd=vss value=20f m=1}
N -190 590 -190 570 {lab=d}
C {devices/lab_pin.sym} -190 570 0 0 {name=l30 sig_type=std_logic lab=d}
C {devices/parax_cap.sym} -120 600 0 0 {name=Cw4 gnd=vss value=2f m=1}
N -120 590 -120 570 {lab=vbm}
C {devices/lab_pin.sym} -120 570 0 0 {name=l31 sig_type=std_logic lab=vbm}
C {devices/parax_cap.sym} -50 600 0 0 {name=Cw5 gnd=vss value=5f m=1}
N -50 590 -50 570 {lab=ga}
C {devices/lab_pin.sym} -50 570 0 0 {name=l32 sig_type=std_logic lab=ga}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Ccas model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 1200 -30 1200 -50 {lab=vcas}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l33 sig_type=std_logic lab=vcas}
N 1200 30 1200 50 {lab=vss}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l34 sig_type=std_logic lab=vss}
T {Ccas: 3.6 pF holds M2's gate at RF, 18 Ohm at 2.44 GHz against M2's 1/gm near 25 Ohm} 1260 -20 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 20 600 0 0 {name=Cw6 gnd=vss value=5f m=1}
N 20 590 20 570 {lab=vcas}
C {devices/lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=vcas}
