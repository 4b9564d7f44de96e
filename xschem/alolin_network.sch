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
C {devices/iopin.sym} -500 -105 0 0 {name=p11 lab=wake}
C {devices/iopin.sym} -500 -100 0 0 {name=p12 lab=wakeb}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 -30 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cdc model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 0 -30 0 -50 {lab=g_ext}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l10 sig_type=std_logic lab=g_ext}
N 0 30 0 50 {lab=g}
C {devices/lab_pin.sym} 0 50 0 0 {name=l11 sig_type=std_logic lab=g}
T {Cdc input block: 3.6 pF, 18 Ohm at 2.44 GHz, taken into the match with Lg} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Ct model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 0 -230 0 -250 {lab=d}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l14 sig_type=std_logic lab=d}
N 0 -170 0 -150 {lab=vss}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Ctank: with Ld of 3 nH, the follower and M2 drain it peaks at 2.7 to 2.8 GHz, above the band, so that detuning, which adds no noise, holds the gain at 2.44 GHz near 15 dB; a centred tank loaded to the same gain put NF at ss_hot over 5 dB with the core's resistance extracted} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=Rsh W=2 L=8 model=res_high_po mult=1 spiceprefix=X}
N 600 -230 600 -250 {lab=vdd}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 600 -170 600 -150 {lab=d}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l17 sig_type=std_logic lab=d}
N 580 -200 560 -200 {lab=vss}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Rsh: 1.5 kOhm, a light load, so that the corners keep the band and the tank's own noise stays low} 660 -220 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mwk L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 170 1820 150 {lab=vba}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l900 sig_type=std_logic lab=vba}
N 1820 230 1820 250 {lab=ga}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l901 sig_type=std_logic lab=ga}
N 1780 200 1760 200 {lab=wake}
C {devices/lab_pin.sym} 1760 200 0 1 {name=l902 sig_type=std_logic lab=wake}
N 1820 200 1840 200 {lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l903 sig_type=std_logic lab=vss}
T {Mwk: shorts Rba while wake is high after en rises, so that ga follows vba; 2 um, about 1 kOhm on at ss_cold, 2 fF on ga when off} 1860 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mwb L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -30 1820 -50 {lab=vbm}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l910 sig_type=std_logic lab=vbm}
N 1820 30 1820 50 {lab=g}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l911 sig_type=std_logic lab=g}
N 1780 0 1760 0 {lab=wake}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l912 sig_type=std_logic lab=wake}
N 1820 0 1840 0 {lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l913 sig_type=std_logic lab=vss}
T {Mwb, Mwbp: transmission gate that shorts Rb while wake is high, so that g follows vbm and Cc charges from both bias feeds, not through Rb and Rba; at ss_cold and 1.62 V the NMOS alone barely conducts at vbm near 0.97 V, so the PMOS carries it there} 1860 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=Mwbp L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -30 2220 -50 {lab=g}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l920 sig_type=std_logic lab=g}
N 2220 30 2220 50 {lab=vbm}
C {devices/lab_pin.sym} 2220 50 0 0 {name=l921 sig_type=std_logic lab=vbm}
N 2180 0 2160 0 {lab=wakeb}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l922 sig_type=std_logic lab=wakeb}
N 2220 0 2240 0 {lab=vdd}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l923 sig_type=std_logic lab=vdd}
T {Mwbp: low-threshold, 8 um at its least length of 0.35 um, so that it still conducts well at vbm near 0.97 V at ss_cold and 1.62 V; about 8 fF on g when off} 2260 -20 0 0 0.25 0.25 {}
