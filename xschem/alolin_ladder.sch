v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_ladder: auxiliary bias code} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vrep}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=ilad}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=vba_o}
C {devices/iopin.sym} -500 -225 0 0 {name=p11 lab=wake}
C {devices/iopin.sym} -500 -220 0 0 {name=p12 lab=wakeb}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=b1}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=b2}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=b3}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 -30 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R0 W=2 L=16.88 model=res_high_po spiceprefix=X mult=1}
N -20 -300 -40 -300 {lab=vss}
C {devices/lab_pin.sym} -40 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
N 0 -330 0 -350 {lab=vrep}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l11 sig_type=std_logic lab=vrep}
N 0 -270 0 -250 {lab=n3}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l12 sig_type=std_logic lab=n3}
T {R0: 2.5 kOhm, 25 mV at code 15, so the optimum sits at code 11 or 12} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=2 L=4.25 model=res_high_po spiceprefix=X mult=1}
N -20 300 -40 300 {lab=vss}
C {devices/lab_pin.sym} -40 300 0 1 {name=l13 sig_type=std_logic lab=vss}
N 0 270 0 250 {lab=n0}
C {devices/lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=n0}
N 0 330 0 350 {lab=ilad}
C {devices/lab_pin.sym} 0 350 0 0 {name=l15 sig_type=std_logic lab=ilad}
T {R1: one step, 890 Ohm drawn (8.9 mV at 10 uA, M3 current x1.25 a code)} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=Ms0 L=0.15 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 370 270 370 250 {lab=n0}
C {devices/lab_pin.sym} 370 250 0 0 {name=l16 sig_type=std_logic lab=n0}
N 370 330 370 350 {lab=ilad}
C {devices/lab_pin.sym} 370 350 0 0 {name=l17 sig_type=std_logic lab=ilad}
N 330 300 310 300 {lab=br0}
C {devices/lab_pin.sym} 310 300 0 1 {name=l18 sig_type=std_logic lab=br0}
N 370 300 390 300 {lab=vss}
C {devices/lab_pin.sym} 390 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Ms0: shorts R1, 60 um in 12 fingers, under 150 Ohm at ss_cold with its gate at full vdd, so under a fifth of R1 (990 Ohm there)} 410 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R2 W=2 L=9.66 model=res_high_po spiceprefix=X mult=1}
N -20 150 -40 150 {lab=vss}
C {devices/lab_pin.sym} -40 150 0 1 {name=l20 sig_type=std_logic lab=vss}
N 0 120 0 100 {lab=n1}
C {devices/lab_pin.sym} 0 100 0 0 {name=l21 sig_type=std_logic lab=n1}
N 0 180 0 200 {lab=n0}
C {devices/lab_pin.sym} 0 200 0 0 {name=l22 sig_type=std_logic lab=n0}
T {R2: two steps} 60 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=Ms1 L=0.15 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 370 120 370 100 {lab=n1}
C {devices/lab_pin.sym} 370 100 0 0 {name=l23 sig_type=std_logic lab=n1}
N 370 180 370 200 {lab=n0}
C {devices/lab_pin.sym} 370 200 0 0 {name=l24 sig_type=std_logic lab=n0}
N 330 150 310 150 {lab=br1}
C {devices/lab_pin.sym} 310 150 0 1 {name=l25 sig_type=std_logic lab=br1}
N 370 150 390 150 {lab=vss}
C {devices/lab_pin.sym} 390 150 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Ms1: shorts R2, 60 um in 12 fingers, under 150 Ohm at ss_cold with its gate at full vdd, so under a fifth of R1 (990 Ohm there)} 410 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R4 W=2 L=20.49 model=res_high_po spiceprefix=X mult=1}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 1 {name=l27 sig_type=std_logic lab=vss}
N 0 -30 0 -50 {lab=n2}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l28 sig_type=std_logic lab=n2}
N 0 30 0 50 {lab=n1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l29 sig_type=std_logic lab=n1}
T {R4: four steps} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=Ms2 L=0.15 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 370 -30 370 -50 {lab=n2}
C {devices/lab_pin.sym} 370 -50 0 0 {name=l30 sig_type=std_logic lab=n2}
N 370 30 370 50 {lab=n1}
C {devices/lab_pin.sym} 370 50 0 0 {name=l31 sig_type=std_logic lab=n1}
N 330 0 310 0 {lab=br2}
C {devices/lab_pin.sym} 310 0 0 1 {name=l32 sig_type=std_logic lab=br2}
N 370 0 390 0 {lab=vss}
C {devices/lab_pin.sym} 390 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Ms2: shorts R4, 60 um in 12 fingers, under 150 Ohm at ss_cold with its gate at full vdd, so under a fifth of R1 (990 Ohm there)} 410 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=R8 W=2 L=42.13 model=res_high_po spiceprefix=X mult=1}
N -20 -150 -40 -150 {lab=vss}
C {devices/lab_pin.sym} -40 -150 0 1 {name=l34 sig_type=std_logic lab=vss}
N 0 -180 0 -200 {lab=n3}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l35 sig_type=std_logic lab=n3}
N 0 -120 0 -100 {lab=n2}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l36 sig_type=std_logic lab=n2}
T {R8: eight steps} 60 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -150 0 0 {name=Ms3 L=0.15 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 370 -180 370 -200 {lab=n3}
C {devices/lab_pin.sym} 370 -200 0 0 {name=l37 sig_type=std_logic lab=n3}
N 370 -120 370 -100 {lab=n2}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l38 sig_type=std_logic lab=n2}
N 330 -150 310 -150 {lab=br3}
C {devices/lab_pin.sym} 310 -150 0 1 {name=l39 sig_type=std_logic lab=br3}
N 370 -150 390 -150 {lab=vss}
C {devices/lab_pin.sym} 390 -150 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Ms3: shorts R8, 60 um in 12 fingers, under 150 Ohm at ss_cold with its gate at full vdd, so under a fifth of R1 (990 Ohm there)} 410 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mnp0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -270 820 -250 {lab=t0}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l41 sig_type=std_logic lab=t0}
N 820 -330 820 -350 {lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 780 -300 760 -300 {lab=br0}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l43 sig_type=std_logic lab=br0}
N 820 -300 840 -300 {lab=vdd}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {NOR pull-up in series, 1 um: static, so speed does not matter} 860 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=Mnn0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 220 1120 200 {lab=z}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l45 sig_type=std_logic lab=z}
N 1120 280 1120 300 {lab=zs}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l46 sig_type=std_logic lab=zs}
N 1080 250 1060 250 {lab=br0}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l47 sig_type=std_logic lab=br0}
N 1120 250 1140 250 {lab=vss}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l48 sig_type=std_logic lab=vss}
T {NOR pull-down, minimum width, returned through Mzen} 1160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=Mnp1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -150 820 -130 {lab=t1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l49 sig_type=std_logic lab=t1}
N 820 -210 820 -230 {lab=t0}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l50 sig_type=std_logic lab=t0}
N 780 -180 760 -180 {lab=br1}
C {devices/lab_pin.sym} 760 -180 0 1 {name=l51 sig_type=std_logic lab=br1}
N 820 -180 840 -180 {lab=vdd}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {NOR pull-up in series, 1 um: static, so speed does not matter} 860 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=Mnn1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 220 1320 200 {lab=z}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l53 sig_type=std_logic lab=z}
N 1320 280 1320 300 {lab=zs}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l54 sig_type=std_logic lab=zs}
N 1280 250 1260 250 {lab=br1}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l55 sig_type=std_logic lab=br1}
N 1320 250 1340 250 {lab=vss}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l56 sig_type=std_logic lab=vss}
T {NOR pull-down, minimum width, returned through Mzen} 1360 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=Mnp2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -30 820 -10 {lab=t2}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l57 sig_type=std_logic lab=t2}
N 820 -90 820 -110 {lab=t1}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l58 sig_type=std_logic lab=t1}
N 780 -60 760 -60 {lab=br2}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l59 sig_type=std_logic lab=br2}
N 820 -60 840 -60 {lab=vdd}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {NOR pull-up in series, 1 um: static, so speed does not matter} 860 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Mnn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 220 1520 200 {lab=z}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l61 sig_type=std_logic lab=z}
N 1520 280 1520 300 {lab=zs}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l62 sig_type=std_logic lab=zs}
N 1480 250 1460 250 {lab=br2}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l63 sig_type=std_logic lab=br2}
N 1520 250 1540 250 {lab=vss}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l64 sig_type=std_logic lab=vss}
T {NOR pull-down, minimum width, returned through Mzen} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=Mnp3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 90 820 110 {lab=z}
C {devices/lab_pin.sym} 820 110 0 0 {name=l65 sig_type=std_logic lab=z}
N 820 30 820 10 {lab=t2}
C {devices/lab_pin.sym} 820 10 0 0 {name=l66 sig_type=std_logic lab=t2}
N 780 60 760 60 {lab=br3}
C {devices/lab_pin.sym} 760 60 0 1 {name=l67 sig_type=std_logic lab=br3}
N 820 60 840 60 {lab=vdd}
C {devices/lab_pin.sym} 840 60 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {NOR pull-up in series, 1 um: static, so speed does not matter} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=Mnn3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 220 1720 200 {lab=z}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l69 sig_type=std_logic lab=z}
N 1720 280 1720 300 {lab=zs}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l70 sig_type=std_logic lab=zs}
N 1680 250 1660 250 {lab=br3}
C {devices/lab_pin.sym} 1660 250 0 1 {name=l71 sig_type=std_logic lab=br3}
N 1720 250 1740 250 {lab=vss}
C {devices/lab_pin.sym} 1740 250 0 0 {name=l72 sig_type=std_logic lab=vss}
T {NOR pull-down, minimum width, returned through Mzen} 1760 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -70 1120 -50 {lab=zb}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l73 sig_type=std_logic lab=zb}
N 1120 -130 1120 -150 {lab=vdd}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l74 sig_type=std_logic lab=vdd}
N 1080 -100 1060 -100 {lab=z}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l75 sig_type=std_logic lab=z}
N 1120 -100 1140 -100 {lab=vdd}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {inverter for the pass switch, minimum size} 1160 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=Minvn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 20 1120 0 {lab=zb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l77 sig_type=std_logic lab=zb}
N 1120 80 1120 100 {lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l78 sig_type=std_logic lab=vss}
N 1080 50 1060 50 {lab=z}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l79 sig_type=std_logic lab=z}
N 1120 50 1140 50 {lab=vss}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l80 sig_type=std_logic lab=vss}
T {inverter pull-down, minimum size} 1160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=Mpass L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -280 1520 -300 {lab=ilad}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l81 sig_type=std_logic lab=ilad}
N 1520 -220 1520 -200 {lab=vba_o}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l82 sig_type=std_logic lab=vba_o}
N 1480 -250 1460 -250 {lab=zb}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l83 sig_type=std_logic lab=zb}
N 1520 -250 1540 -250 {lab=vss}
C {devices/lab_pin.sym} 1540 -250 0 0 {name=l84 sig_type=std_logic lab=vss}
T {Mpass: carries no DC, so no offset on vba} 1560 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=Mpd L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -80 1520 -100 {lab=vba_o}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l85 sig_type=std_logic lab=vba_o}
N 1520 -20 1520 0 {lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l86 sig_type=std_logic lab=vss}
N 1480 -50 1460 -50 {lab=z}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l87 sig_type=std_logic lab=z}
N 1520 -50 1540 -50 {lab=vss}
C {devices/lab_pin.sym} 1540 -50 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Mpd: code 0 or en low pulls vba to vss, M3 off} 1560 -70 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -500 500 0 0 {name=Cw0 gnd=vss value=2f m=1}
N -500 490 -500 470 {lab=n0}
C {devices/lab_pin.sym} -500 470 0 0 {name=l89 sig_type=std_logic lab=n0}
C {devices/parax_cap.sym} -430 500 0 0 {name=Cw1 gnd=vss value=2f m=1}
N -430 490 -430 470 {lab=n1}
C {devices/lab_pin.sym} -430 470 0 0 {name=l90 sig_type=std_logic lab=n1}
C {devices/parax_cap.sym} -360 500 0 0 {name=Cw2 gnd=vss value=2f m=1}
N -360 490 -360 470 {lab=n2}
C {devices/lab_pin.sym} -360 470 0 0 {name=l91 sig_type=std_logic lab=n2}
C {devices/parax_cap.sym} -290 500 0 0 {name=Cw3 gnd=vss value=2f m=1}
N -290 490 -290 470 {lab=n3}
C {devices/lab_pin.sym} -290 470 0 0 {name=l92 sig_type=std_logic lab=n3}
C {devices/parax_cap.sym} -220 500 0 0 {name=Cw4 gnd=vss value=2f m=1}
N -220 490 -220 470 {lab=vba_o}
C {devices/lab_pin.sym} -220 470 0 0 {name=l93 sig_type=std_logic lab=vba_o}
C {devices/parax_cap.sym} -150 500 0 0 {name=Cw5 gnd=vss value=2f m=1}
N -150 490 -150 470 {lab=z}
C {devices/lab_pin.sym} -150 470 0 0 {name=l94 sig_type=std_logic lab=z}
C {devices/parax_cap.sym} -80 500 0 0 {name=Cw6 gnd=vss value=2f m=1}
N -80 490 -80 470 {lab=zb}
C {devices/lab_pin.sym} -80 470 0 0 {name=l95 sig_type=std_logic lab=zb}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=Mrp0a L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 -330 2020 -350 {lab=vdd}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l201 sig_type=std_logic lab=vdd}
N 2020 -270 2020 -250 {lab=bb0}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l202 sig_type=std_logic lab=bb0}
N 1980 -300 1960 -300 {lab=b0}
C {devices/lab_pin.sym} 1960 -300 0 1 {name=l203 sig_type=std_logic lab=b0}
N 2020 -300 2040 -300 {lab=vdd}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {Mrp0a, Mrn0a: first inverter of bit 0, minimum size, so a pin at 0.9 or 0.1 vdd still gives the second a full rail} 2060 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=Mrn0a L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 -180 2020 -200 {lab=bb0}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l205 sig_type=std_logic lab=bb0}
N 2020 -120 2020 -100 {lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l206 sig_type=std_logic lab=vss}
N 1980 -150 1960 -150 {lab=b0}
C {devices/lab_pin.sym} 1960 -150 0 1 {name=l207 sig_type=std_logic lab=b0}
N 2020 -150 2040 -150 {lab=vss}
C {devices/lab_pin.sym} 2040 -150 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 50 0 0 {name=Mrp0b L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 20 2020 0 {lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l209 sig_type=std_logic lab=vdd}
N 2020 80 2020 100 {lab=br0}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l210 sig_type=std_logic lab=br0}
N 1980 50 1960 50 {lab=bb0}
C {devices/lab_pin.sym} 1960 50 0 1 {name=l211 sig_type=std_logic lab=bb0}
N 2020 50 2040 50 {lab=vdd}
C {devices/lab_pin.sym} 2040 50 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {Mrp0b, Mrn0b: second inverter of bit 0, minimum size, drives Ms0 and the NOR at full vdd and vss} 2060 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mrn0b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 170 2020 150 {lab=br0}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l213 sig_type=std_logic lab=br0}
N 2020 230 2020 250 {lab=vss}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l214 sig_type=std_logic lab=vss}
N 1980 200 1960 200 {lab=bb0}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l215 sig_type=std_logic lab=bb0}
N 2020 200 2040 200 {lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=Mrp1a L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 -330 2320 -350 {lab=vdd}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l217 sig_type=std_logic lab=vdd}
N 2320 -270 2320 -250 {lab=bb1}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l218 sig_type=std_logic lab=bb1}
N 2280 -300 2260 -300 {lab=b1}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l219 sig_type=std_logic lab=b1}
N 2320 -300 2340 -300 {lab=vdd}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {Mrp1a, Mrn1a: first inverter of bit 1, minimum size, so a pin at 0.9 or 0.1 vdd still gives the second a full rail} 2360 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -150 0 0 {name=Mrn1a L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 -180 2320 -200 {lab=bb1}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l221 sig_type=std_logic lab=bb1}
N 2320 -120 2320 -100 {lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l222 sig_type=std_logic lab=vss}
N 2280 -150 2260 -150 {lab=b1}
C {devices/lab_pin.sym} 2260 -150 0 1 {name=l223 sig_type=std_logic lab=b1}
N 2320 -150 2340 -150 {lab=vss}
C {devices/lab_pin.sym} 2340 -150 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 50 0 0 {name=Mrp1b L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 20 2320 0 {lab=vdd}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l225 sig_type=std_logic lab=vdd}
N 2320 80 2320 100 {lab=br1}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l226 sig_type=std_logic lab=br1}
N 2280 50 2260 50 {lab=bb1}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l227 sig_type=std_logic lab=bb1}
N 2320 50 2340 50 {lab=vdd}
C {devices/lab_pin.sym} 2340 50 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {Mrp1b, Mrn1b: second inverter of bit 1, minimum size, drives Ms1 and the NOR at full vdd and vss} 2360 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=Mrn1b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 170 2320 150 {lab=br1}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l229 sig_type=std_logic lab=br1}
N 2320 230 2320 250 {lab=vss}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l230 sig_type=std_logic lab=vss}
N 2280 200 2260 200 {lab=bb1}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l231 sig_type=std_logic lab=bb1}
N 2320 200 2340 200 {lab=vss}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=Mrp2a L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 -330 2620 -350 {lab=vdd}
C {devices/lab_pin.sym} 2620 -350 0 0 {name=l233 sig_type=std_logic lab=vdd}
N 2620 -270 2620 -250 {lab=bb2}
C {devices/lab_pin.sym} 2620 -250 0 0 {name=l234 sig_type=std_logic lab=bb2}
N 2580 -300 2560 -300 {lab=b2}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l235 sig_type=std_logic lab=b2}
N 2620 -300 2640 -300 {lab=vdd}
C {devices/lab_pin.sym} 2640 -300 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {Mrp2a, Mrn2a: first inverter of bit 2, minimum size, so a pin at 0.9 or 0.1 vdd still gives the second a full rail} 2660 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=Mrn2a L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 -180 2620 -200 {lab=bb2}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l237 sig_type=std_logic lab=bb2}
N 2620 -120 2620 -100 {lab=vss}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l238 sig_type=std_logic lab=vss}
N 2580 -150 2560 -150 {lab=b2}
C {devices/lab_pin.sym} 2560 -150 0 1 {name=l239 sig_type=std_logic lab=b2}
N 2620 -150 2640 -150 {lab=vss}
C {devices/lab_pin.sym} 2640 -150 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 50 0 0 {name=Mrp2b L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 20 2620 0 {lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l241 sig_type=std_logic lab=vdd}
N 2620 80 2620 100 {lab=br2}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l242 sig_type=std_logic lab=br2}
N 2580 50 2560 50 {lab=bb2}
C {devices/lab_pin.sym} 2560 50 0 1 {name=l243 sig_type=std_logic lab=bb2}
N 2620 50 2640 50 {lab=vdd}
C {devices/lab_pin.sym} 2640 50 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {Mrp2b, Mrn2b: second inverter of bit 2, minimum size, drives Ms2 and the NOR at full vdd and vss} 2660 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=Mrn2b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 170 2620 150 {lab=br2}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l245 sig_type=std_logic lab=br2}
N 2620 230 2620 250 {lab=vss}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l246 sig_type=std_logic lab=vss}
N 2580 200 2560 200 {lab=bb2}
C {devices/lab_pin.sym} 2560 200 0 1 {name=l247 sig_type=std_logic lab=bb2}
N 2620 200 2640 200 {lab=vss}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=Mrp3a L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 -330 2920 -350 {lab=vdd}
C {devices/lab_pin.sym} 2920 -350 0 0 {name=l249 sig_type=std_logic lab=vdd}
N 2920 -270 2920 -250 {lab=bb3}
C {devices/lab_pin.sym} 2920 -250 0 0 {name=l250 sig_type=std_logic lab=bb3}
N 2880 -300 2860 -300 {lab=b3}
C {devices/lab_pin.sym} 2860 -300 0 1 {name=l251 sig_type=std_logic lab=b3}
N 2920 -300 2940 -300 {lab=vdd}
C {devices/lab_pin.sym} 2940 -300 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {Mrp3a, Mrn3a: first inverter of bit 3, minimum size, so a pin at 0.9 or 0.1 vdd still gives the second a full rail} 2960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -150 0 0 {name=Mrn3a L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2920 -180 2920 -200 {lab=bb3}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l253 sig_type=std_logic lab=bb3}
N 2920 -120 2920 -100 {lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l254 sig_type=std_logic lab=vss}
N 2880 -150 2860 -150 {lab=b3}
C {devices/lab_pin.sym} 2860 -150 0 1 {name=l255 sig_type=std_logic lab=b3}
N 2920 -150 2940 -150 {lab=vss}
C {devices/lab_pin.sym} 2940 -150 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 50 0 0 {name=Mrp3b L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 20 2920 0 {lab=vdd}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l257 sig_type=std_logic lab=vdd}
N 2920 80 2920 100 {lab=br3}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l258 sig_type=std_logic lab=br3}
N 2880 50 2860 50 {lab=bb3}
C {devices/lab_pin.sym} 2860 50 0 1 {name=l259 sig_type=std_logic lab=bb3}
N 2920 50 2940 50 {lab=vdd}
C {devices/lab_pin.sym} 2940 50 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {Mrp3b, Mrn3b: second inverter of bit 3, minimum size, drives Ms3 and the NOR at full vdd and vss} 2960 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Mrn3b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2920 170 2920 150 {lab=br3}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l261 sig_type=std_logic lab=br3}
N 2920 230 2920 250 {lab=vss}
C {devices/lab_pin.sym} 2920 250 0 0 {name=l262 sig_type=std_logic lab=vss}
N 2880 200 2860 200 {lab=bb3}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l263 sig_type=std_logic lab=bb3}
N 2920 200 2940 200 {lab=vss}
C {devices/lab_pin.sym} 2940 200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} -10 500 0 0 {name=Cw7 gnd=vss value=2f m=1}
N -10 490 -10 470 {lab=bb0}
C {devices/lab_pin.sym} -10 470 0 0 {name=l265 sig_type=std_logic lab=bb0}
C {devices/parax_cap.sym} 60 500 0 0 {name=Cw8 gnd=vss value=2f m=1}
N 60 490 60 470 {lab=br0}
C {devices/lab_pin.sym} 60 470 0 0 {name=l266 sig_type=std_logic lab=br0}
C {devices/parax_cap.sym} 130 500 0 0 {name=Cw9 gnd=vss value=2f m=1}
N 130 490 130 470 {lab=bb1}
C {devices/lab_pin.sym} 130 470 0 0 {name=l267 sig_type=std_logic lab=bb1}
C {devices/parax_cap.sym} 200 500 0 0 {name=Cw10 gnd=vss value=2f m=1}
N 200 490 200 470 {lab=br1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l268 sig_type=std_logic lab=br1}
C {devices/parax_cap.sym} 270 500 0 0 {name=Cw11 gnd=vss value=2f m=1}
N 270 490 270 470 {lab=bb2}
C {devices/lab_pin.sym} 270 470 0 0 {name=l269 sig_type=std_logic lab=bb2}
C {devices/parax_cap.sym} 340 500 0 0 {name=Cw12 gnd=vss value=2f m=1}
N 340 490 340 470 {lab=br2}
C {devices/lab_pin.sym} 340 470 0 0 {name=l270 sig_type=std_logic lab=br2}
C {devices/parax_cap.sym} 410 500 0 0 {name=Cw13 gnd=vss value=2f m=1}
N 410 490 410 470 {lab=bb3}
C {devices/lab_pin.sym} 410 470 0 0 {name=l271 sig_type=std_logic lab=bb3}
C {devices/parax_cap.sym} 480 500 0 0 {name=Cw14 gnd=vss value=2f m=1}
N 480 490 480 470 {lab=br3}
C {devices/lab_pin.sym} 480 470 0 0 {name=l272 sig_type=std_logic lab=br3}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=Mep0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3220 -330 3220 -350 {lab=vdd}
C {devices/lab_pin.sym} 3220 -350 0 0 {name=l400 sig_type=std_logic lab=vdd}
N 3220 -270 3220 -250 {lab=enb}
C {devices/lab_pin.sym} 3220 -250 0 0 {name=l401 sig_type=std_logic lab=enb}
N 3180 -300 3160 -300 {lab=en}
C {devices/lab_pin.sym} 3160 -300 0 1 {name=l402 sig_type=std_logic lab=en}
N 3220 -300 3240 -300 {lab=vdd}
C {devices/lab_pin.sym} 3240 -300 0 0 {name=l403 sig_type=std_logic lab=vdd}
T {Mep0, Men0: first inverter of en, minimum size, so that a slow or weak en still gives the second a full rail} 3260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=Men0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 -180 3220 -200 {lab=enb}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l404 sig_type=std_logic lab=enb}
N 3220 -120 3220 -100 {lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l405 sig_type=std_logic lab=vss}
N 3180 -150 3160 -150 {lab=en}
C {devices/lab_pin.sym} 3160 -150 0 1 {name=l406 sig_type=std_logic lab=en}
N 3220 -150 3240 -150 {lab=vss}
C {devices/lab_pin.sym} 3240 -150 0 0 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 50 0 0 {name=Mep1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3220 20 3220 0 {lab=vdd}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l408 sig_type=std_logic lab=vdd}
N 3220 80 3220 100 {lab=enr}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l409 sig_type=std_logic lab=enr}
N 3180 50 3160 50 {lab=enlate}
C {devices/lab_pin.sym} 3160 50 0 1 {name=l410 sig_type=std_logic lab=enlate}
N 3220 50 3240 50 {lab=vdd}
C {devices/lab_pin.sym} 3240 50 0 0 {name=l411 sig_type=std_logic lab=vdd}
T {Mep1, Men1: second inverter of en after the Rd and Cd delay, minimum size, ends the wake window} 3260 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=Men1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 170 3220 150 {lab=enr}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l412 sig_type=std_logic lab=enr}
N 3220 230 3220 250 {lab=vss}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l413 sig_type=std_logic lab=vss}
N 3180 200 3160 200 {lab=enlate}
C {devices/lab_pin.sym} 3160 200 0 1 {name=l414 sig_type=std_logic lab=enlate}
N 3220 200 3240 200 {lab=vss}
C {devices/lab_pin.sym} 3240 200 0 0 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=Mzen L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 220 1920 200 {lab=zs}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l416 sig_type=std_logic lab=zs}
N 1920 280 1920 300 {lab=vss}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l417 sig_type=std_logic lab=vss}
N 1880 250 1860 250 {lab=enf}
C {devices/lab_pin.sym} 1860 250 0 1 {name=l418 sig_type=std_logic lab=enf}
N 1920 250 1940 250 {lab=vss}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l419 sig_type=std_logic lab=vss}
T {Mzen: opens the NOR's pull-downs with en low, so that z rises and Mpd pulls vba_o to vss. 1 um, twice a bit's width, since it sits in series with each of them} 1960 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=Mzp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 170 820 150 {lab=vdd}
C {devices/lab_pin.sym} 820 150 0 0 {name=l420 sig_type=std_logic lab=vdd}
N 820 230 820 250 {lab=z}
C {devices/lab_pin.sym} 820 250 0 0 {name=l421 sig_type=std_logic lab=z}
N 780 200 760 200 {lab=enf}
C {devices/lab_pin.sym} 760 200 0 1 {name=l422 sig_type=std_logic lab=enf}
N 820 200 840 200 {lab=vdd}
C {devices/lab_pin.sym} 840 200 0 0 {name=l423 sig_type=std_logic lab=vdd}
T {Mzp: raises z with en low, minimum size} 860 180 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 550 500 0 0 {name=Cw15 gnd=vss value=2f m=1}
N 550 490 550 470 {lab=enb}
C {devices/lab_pin.sym} 550 470 0 0 {name=l424 sig_type=std_logic lab=enb}
C {devices/parax_cap.sym} 620 500 0 0 {name=Cw16 gnd=vss value=2f m=1}
N 620 490 620 470 {lab=enr}
C {devices/lab_pin.sym} 620 470 0 0 {name=l425 sig_type=std_logic lab=enr}
C {devices/parax_cap.sym} 690 500 0 0 {name=Cw17 gnd=vss value=2f m=1}
N 690 490 690 470 {lab=zs}
C {devices/lab_pin.sym} 690 470 0 0 {name=l426 sig_type=std_logic lab=zs}
C {sky130_fd_pr/res_high_po.sym} 3600 -300 0 0 {name=Rd W=0.35 L=600 model=res_high_po mult=1 spiceprefix=X}
N 3580 -300 3560 -300 {lab=vss}
C {devices/lab_pin.sym} 3560 -300 0 1 {name=l440 sig_type=std_logic lab=vss}
N 3600 -330 3600 -350 {lab=enb}
C {devices/lab_pin.sym} 3600 -350 0 0 {name=l441 sig_type=std_logic lab=enb}
N 3600 -270 3600 -250 {lab=enlate}
C {devices/lab_pin.sym} 3600 -250 0 0 {name=l442 sig_type=std_logic lab=enlate}
T {Rd: about 640 kOhm with Cd keeps wake high for about 1 us after en rises, past the settling of vbm and vba at ss_cold, so that g and ga follow their feeds while Cc charges and are released near their settled values} 3660 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -100 0 0 {name=Cd model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3600 -130 3600 -150 {lab=enlate}
C {devices/lab_pin.sym} 3600 -150 0 0 {name=l443 sig_type=std_logic lab=enlate}
N 3600 -70 3600 -50 {lab=vss}
C {devices/lab_pin.sym} 3600 -50 0 0 {name=l444 sig_type=std_logic lab=vss}
T {Cd: 1.8 pF MIM as Cc is, 30 um a side, the most the generator draws in one piece} 3660 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=Mep2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 -330 4220 -350 {lab=vdd}
C {devices/lab_pin.sym} 4220 -350 0 0 {name=l900 sig_type=std_logic lab=vdd}
N 4220 -270 4220 -250 {lab=enf}
C {devices/lab_pin.sym} 4220 -250 0 0 {name=l901 sig_type=std_logic lab=enf}
N 4180 -300 4160 -300 {lab=enb}
C {devices/lab_pin.sym} 4160 -300 0 1 {name=l902 sig_type=std_logic lab=enb}
N 4220 -300 4240 -300 {lab=vdd}
C {devices/lab_pin.sym} 4240 -300 0 0 {name=l903 sig_type=std_logic lab=vdd}
T {Mep2, Men2: second inverter of en without delay, minimum size, drives the NOR's en inputs so that vba is released as en rises} 4260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -150 0 0 {name=Men2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4220 -180 4220 -200 {lab=enf}
C {devices/lab_pin.sym} 4220 -200 0 0 {name=l904 sig_type=std_logic lab=enf}
N 4220 -120 4220 -100 {lab=vss}
C {devices/lab_pin.sym} 4220 -100 0 0 {name=l905 sig_type=std_logic lab=vss}
N 4180 -150 4160 -150 {lab=enb}
C {devices/lab_pin.sym} 4160 -150 0 1 {name=l906 sig_type=std_logic lab=enb}
N 4220 -150 4240 -150 {lab=vss}
C {devices/lab_pin.sym} 4240 -150 0 0 {name=l907 sig_type=std_logic lab=vss}
T {Men2: minimum size} 4260 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 50 0 0 {name=Mwp1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 20 4220 0 {lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l908 sig_type=std_logic lab=vdd}
N 4220 80 4220 100 {lab=wp}
C {devices/lab_pin.sym} 4220 100 0 0 {name=l909 sig_type=std_logic lab=wp}
N 4180 50 4160 50 {lab=enb}
C {devices/lab_pin.sym} 4160 50 0 1 {name=l910 sig_type=std_logic lab=enb}
N 4220 50 4240 50 {lab=vdd}
C {devices/lab_pin.sym} 4240 50 0 0 {name=l911 sig_type=std_logic lab=vdd}
T {Mwp1, Mwp2, Mwn1, Mwn2: NOR of enb and the delayed en, high from en rising until the Rd and Cd delay ends, minimum size} 4260 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=Mwp2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 170 4220 150 {lab=wp}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l912 sig_type=std_logic lab=wp}
N 4220 230 4220 250 {lab=wake}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l913 sig_type=std_logic lab=wake}
N 4180 200 4160 200 {lab=enr}
C {devices/lab_pin.sym} 4160 200 0 1 {name=l914 sig_type=std_logic lab=enr}
N 4220 200 4240 200 {lab=vdd}
C {devices/lab_pin.sym} 4240 200 0 0 {name=l915 sig_type=std_logic lab=vdd}
T {Mwp2: minimum size} 4260 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 50 0 0 {name=Mwn1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 20 4620 0 {lab=wake}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l916 sig_type=std_logic lab=wake}
N 4620 80 4620 100 {lab=vss}
C {devices/lab_pin.sym} 4620 100 0 0 {name=l917 sig_type=std_logic lab=vss}
N 4580 50 4560 50 {lab=enb}
C {devices/lab_pin.sym} 4560 50 0 1 {name=l918 sig_type=std_logic lab=enb}
N 4620 50 4640 50 {lab=vss}
C {devices/lab_pin.sym} 4640 50 0 0 {name=l919 sig_type=std_logic lab=vss}
T {Mwn1: minimum size} 4660 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=Mwn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 170 4620 150 {lab=wake}
C {devices/lab_pin.sym} 4620 150 0 0 {name=l920 sig_type=std_logic lab=wake}
N 4620 230 4620 250 {lab=vss}
C {devices/lab_pin.sym} 4620 250 0 0 {name=l921 sig_type=std_logic lab=vss}
N 4580 200 4560 200 {lab=enr}
C {devices/lab_pin.sym} 4560 200 0 1 {name=l922 sig_type=std_logic lab=enr}
N 4620 200 4640 200 {lab=vss}
C {devices/lab_pin.sym} 4640 200 0 0 {name=l923 sig_type=std_logic lab=vss}
T {Mwn2: minimum size} 4660 180 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 900 500 0 0 {name=Cw18 gnd=vss value=2f m=1}
N 900 490 900 470 {lab=enf}
C {devices/lab_pin.sym} 900 470 0 0 {name=l930 sig_type=std_logic lab=enf}
C {devices/parax_cap.sym} 970 500 0 0 {name=Cw19 gnd=vss value=2f m=1}
N 970 490 970 470 {lab=wake}
C {devices/lab_pin.sym} 970 470 0 0 {name=l931 sig_type=std_logic lab=wake}
C {sky130_fd_pr/pfet_01v8.sym} 5000 50 0 0 {name=Mwip L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5020 20 5020 0 {lab=vdd}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l940 sig_type=std_logic lab=vdd}
N 5020 80 5020 100 {lab=wakeb}
C {devices/lab_pin.sym} 5020 100 0 0 {name=l941 sig_type=std_logic lab=wakeb}
N 4980 50 4960 50 {lab=wake}
C {devices/lab_pin.sym} 4960 50 0 1 {name=l942 sig_type=std_logic lab=wake}
N 5020 50 5040 50 {lab=vdd}
C {devices/lab_pin.sym} 5040 50 0 0 {name=l943 sig_type=std_logic lab=vdd}
T {Mwip, Mwin: inverter for the PMOS half of the gate across Rb, minimum size} 5060 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=Mwin L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5020 170 5020 150 {lab=wakeb}
C {devices/lab_pin.sym} 5020 150 0 0 {name=l944 sig_type=std_logic lab=wakeb}
N 5020 230 5020 250 {lab=vss}
C {devices/lab_pin.sym} 5020 250 0 0 {name=l945 sig_type=std_logic lab=vss}
N 4980 200 4960 200 {lab=wake}
C {devices/lab_pin.sym} 4960 200 0 1 {name=l946 sig_type=std_logic lab=wake}
N 5020 200 5040 200 {lab=vss}
C {devices/lab_pin.sym} 5040 200 0 0 {name=l947 sig_type=std_logic lab=vss}
T {Mwin: minimum size} 5060 180 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1040 500 0 0 {name=Cw20 gnd=vss value=2f m=1}
N 1040 490 1040 470 {lab=wakeb}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l950 sig_type=std_logic lab=wakeb}
