v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_rfcore: drawn core} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=ga}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=s}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=sa}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=d}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=vbm_o}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=vrep}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vcas}
C {devices/iopin.sym} -500 -30 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -500 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=70 nf=70 mult=1 ad=10.15 pd=90.3 as=10.44 ps=92.88 nrd=0.00414286 nrs=0.00414286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=x}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 sig_type=std_logic lab=x}
N 20 30 20 50 {lab=s}
C {devices/lab_pin.sym} 20 50 0 0 {name=l12 sig_type=std_logic lab=s}
N -20 0 -40 0 {lab=g}
C {devices/lab_pin.sym} -40 0 0 1 {name=l13 sig_type=std_logic lab=g}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {M1 main: 70 fingers of 1 um at 2.0 mA (gm/Id near 9), the width and current set by the noise at ss_hot; contacted at both ends, 1.6 ohm at g by the finger formula} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=150 nf=60 mult=1 ad=21.75 pd=167.4 as=22.475 ps=172.98 nrd=0.00193333 nrs=0.00193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=d}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l15 sig_type=std_logic lab=d}
N 20 -170 20 -150 {lab=x}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l16 sig_type=std_logic lab=x}
N -20 -200 -40 -200 {lab=vcas}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l17 sig_type=std_logic lab=vcas}
N 20 -200 40 -200 {lab=vss}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {M2 cascode: twice M1, low overdrive keeps the IM3 of x small; 2.5 um fingers hold vcas near 2.3 ohm by the finger formula} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mb1 L=0.15 W=8 nf=8 mult=1 ad=1.16 pd=10.32 as=1.45 ps=12.9 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=vbm_o}
C {devices/lab_pin.sym} 20 150 0 0 {name=l19 sig_type=std_logic lab=vbm_o}
N 20 230 20 250 {lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 sig_type=std_logic lab=vss}
N -20 200 -40 200 {lab=vbm_o}
C {devices/lab_pin.sym} -40 200 0 1 {name=l21 sig_type=std_logic lab=vbm_o}
N 20 200 40 200 {lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Mb1: M1 bias diode, 8 of M1's fingers with two dummies at each end (1:8.75 drawn; about 300 uA for 2.0 mA, because M1 sits at half of Mb1's Vds), so the drawn SA and SB move the M1-to-Mb1 ratio by under 4%; eight fingers bring M1's current spread from about 22% to 6.4% (bias_spread)} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M3a L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -230 720 -250 {lab=x}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l23 sig_type=std_logic lab=x}
N 720 -170 720 -150 {lab=sa}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l24 sig_type=std_logic lab=sa}
N 680 -200 660 -200 {lab=ga}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l25 sig_type=std_logic lab=ga}
N 720 -200 740 -200 {lab=vss}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {M3 auxiliary unit: 6 units of 11 fingers of 4.55 um (300.3 um), weak inversion at the trimmed codes; L 0.18 keeps x from modulating its current, which at L 0.15 turned its IM3 15 degrees off antiphase at ff; 4.55 um fingers hold ga near 2.4 ohm by the finger formula} 760 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=M3b L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -80 720 -100 {lab=x}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l27 sig_type=std_logic lab=x}
N 720 -20 720 0 {lab=sa}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 sig_type=std_logic lab=sa}
N 680 -50 660 -50 {lab=ga}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l29 sig_type=std_logic lab=ga}
N 720 -50 740 -50 {lab=vss}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l30 sig_type=std_logic lab=vss}
T {M3 auxiliary unit, as M3a} 760 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M3c L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 70 720 50 {lab=x}
C {devices/lab_pin.sym} 720 50 0 0 {name=l31 sig_type=std_logic lab=x}
N 720 130 720 150 {lab=sa}
C {devices/lab_pin.sym} 720 150 0 0 {name=l32 sig_type=std_logic lab=sa}
N 680 100 660 100 {lab=ga}
C {devices/lab_pin.sym} 660 100 0 1 {name=l33 sig_type=std_logic lab=ga}
N 720 100 740 100 {lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l34 sig_type=std_logic lab=vss}
T {M3 auxiliary unit, as M3a} 760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M3d L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 220 720 200 {lab=x}
C {devices/lab_pin.sym} 720 200 0 0 {name=l35 sig_type=std_logic lab=x}
N 720 280 720 300 {lab=sa}
C {devices/lab_pin.sym} 720 300 0 0 {name=l36 sig_type=std_logic lab=sa}
N 680 250 660 250 {lab=ga}
C {devices/lab_pin.sym} 660 250 0 1 {name=l37 sig_type=std_logic lab=ga}
N 720 250 740 250 {lab=vss}
C {devices/lab_pin.sym} 740 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {M3 auxiliary unit, as M3a} 760 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M3e L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 370 720 350 {lab=x}
C {devices/lab_pin.sym} 720 350 0 0 {name=l39 sig_type=std_logic lab=x}
N 720 430 720 450 {lab=sa}
C {devices/lab_pin.sym} 720 450 0 0 {name=l40 sig_type=std_logic lab=sa}
N 680 400 660 400 {lab=ga}
C {devices/lab_pin.sym} 660 400 0 1 {name=l41 sig_type=std_logic lab=ga}
N 720 400 740 400 {lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {M3 auxiliary unit, as M3a} 760 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=M3f L=0.18 W=50.05 nf=11 mult=1 ad=7.917 pd=58.08 as=7.917 ps=58.08 nrd=0.00579421 nrs=0.00579421 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 520 720 500 {lab=x}
C {devices/lab_pin.sym} 720 500 0 0 {name=l43 sig_type=std_logic lab=x}
N 720 580 720 600 {lab=sa}
C {devices/lab_pin.sym} 720 600 0 0 {name=l44 sig_type=std_logic lab=sa}
N 680 550 660 550 {lab=ga}
C {devices/lab_pin.sym} 660 550 0 1 {name=l45 sig_type=std_logic lab=ga}
N 720 550 740 550 {lab=vss}
C {devices/lab_pin.sym} 740 550 0 0 {name=l46 sig_type=std_logic lab=vss}
T {M3 auxiliary unit, as M3a} 760 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3r L=0.18 W=9.1 nf=2 mult=1 ad=1.3195 pd=9.68 as=2.639 ps=19.36 nrd=0.0318681 nrs=0.0318681 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 370 20 350 {lab=vrep}
C {devices/lab_pin.sym} 20 350 0 0 {name=l47 sig_type=std_logic lab=vrep}
N 20 430 20 450 {lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l48 sig_type=std_logic lab=vss}
N -20 400 -40 400 {lab=vrep}
C {devices/lab_pin.sym} -40 400 0 1 {name=l49 sig_type=std_logic lab=vrep}
N 20 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {M3r: replica of M3, two of the units' fingers with two dummies at each end (1:33), so the drawn SA and SB move the unit-to-replica ratio by under 1%} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=Raux W=60 L=3 model=res_generic_po mult=1 spiceprefix=X}
N 0 570 0 550 {lab=sa}
C {devices/lab_pin.sym} 0 550 0 0 {name=l51 sig_type=std_logic lab=sa}
N 0 630 0 650 {lab=s}
C {devices/lab_pin.sym} 0 650 0 0 {name=l52 sig_type=std_logic lab=s}
T {Raux: 2.5 Ohm, I*Raux under 0.5 mV keeps the g3 term growing with code. Drawn 60 um wide, its end contacts add about 1.2 Ohm a side against 3.5 Ohm at 20 um} 60 580 0 0 0.25 0.25 {}
