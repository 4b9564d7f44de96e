v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alolin_bias: reference, mirrors, cascode bias and power-down} -40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=vbm_o}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=vrep}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=ilad}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} -500 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 -60 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mref L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 170 -180 150 {lab=iref}
C {devices/lab_pin.sym} -180 150 0 0 {name=l8 sig_type=std_logic lab=iref}
N -180 230 -180 250 {lab=vss}
C {devices/lab_pin.sym} -180 250 0 0 {name=l9 sig_type=std_logic lab=vss}
N -220 200 -240 200 {lab=ng}
C {devices/lab_pin.sym} -240 200 0 1 {name=l10 sig_type=std_logic lab=ng}
N -180 200 -160 200 {lab=vss}
C {devices/lab_pin.sym} -160 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {Mref: 10 uA reference diode, 4 um by 2 um for matching, its gate closed onto iref through Msw} -140 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mn1a L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 170 120 150 {lab=pd0}
C {devices/lab_pin.sym} 120 150 0 0 {name=l12 sig_type=std_logic lab=pd0}
N 120 230 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 0 0 {name=l13 sig_type=std_logic lab=vss}
N 80 200 60 200 {lab=ng}
C {devices/lab_pin.sym} 60 200 0 1 {name=l14 sig_type=std_logic lab=ng}
N 120 200 140 200 {lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Mn1a, Mn1b: two units of Mref, feed the PMOS diodes 20 uA. At wake-up they pull the PMOS mirror gates down from vdd twice as fast as 10 uA would} 160 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mlad L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 170 420 150 {lab=ilad}
C {devices/lab_pin.sym} 420 150 0 0 {name=l16 sig_type=std_logic lab=ilad}
N 420 230 420 250 {lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l17 sig_type=std_logic lab=vss}
N 380 200 360 200 {lab=ng}
C {devices/lab_pin.sym} 360 200 0 1 {name=l18 sig_type=std_logic lab=ng}
N 420 200 440 200 {lab=vss}
C {devices/lab_pin.sym} 440 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Mlad: 1:1 of Mref, 10 uA ladder current} 460 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=Mp0a L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -230 -180 -250 {lab=vdd}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -180 -170 -180 -150 {lab=pd0}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l21 sig_type=std_logic lab=pd0}
N -220 -200 -240 -200 {lab=pd0}
C {devices/lab_pin.sym} -240 -200 0 1 {name=l22 sig_type=std_logic lab=pd0}
N -180 -200 -160 -200 {lab=vdd}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {Mp0a, Mp0b: PMOS diode units at 10 uA each, 16 um by 2 um for matching. Single fingers, as the PMOS bins break with nf, and separate units so that the mirrors keep their ratios} -140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mp1a L=2 W=99 nf=1 mult=1 ad=28.71 pd=198.58 as=28.71 ps=198.58 nrd=0.002929 nrs=0.002929 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -230 120 -250 {lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 120 -170 120 -150 {lab=vbm_o}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l25 sig_type=std_logic lab=vbm_o}
N 80 -200 60 -200 {lab=pd0}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l26 sig_type=std_logic lab=pd0}
N 120 -200 140 -200 {lab=vdd}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {Mp1a: one of five 99 um units feeding Mb1 about 300 uA in all for 2.0 mA in M1, which holds NF at ss_hot under 5 dB with the core's resistance extracted; with x near 0.46 V M1 carries 6.7 times Mb1's current, not 8.75. Each unit stays under the 100 um edge of the PMOS bins} 160 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -650 0 0 {name=Mp1b L=2 W=99 nf=1 mult=1 ad=28.71 pd=198.58 as=28.71 ps=198.58 nrd=0.002929 nrs=0.002929 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -680 120 -700 {lab=vdd}
C {devices/lab_pin.sym} 120 -700 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 120 -620 120 -600 {lab=vbm_o}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l29 sig_type=std_logic lab=vbm_o}
N 80 -650 60 -650 {lab=pd0}
C {devices/lab_pin.sym} 60 -650 0 1 {name=l30 sig_type=std_logic lab=pd0}
N 120 -650 140 -650 {lab=vdd}
C {devices/lab_pin.sym} 140 -650 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {Mp1b: unit of Mp1, as Mp1a} 160 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=Mp1c L=2 W=99 nf=1 mult=1 ad=28.71 pd=198.58 as=28.71 ps=198.58 nrd=0.002929 nrs=0.002929 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -680 420 -700 {lab=vdd}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 420 -620 420 -600 {lab=vbm_o}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l33 sig_type=std_logic lab=vbm_o}
N 380 -650 360 -650 {lab=pd0}
C {devices/lab_pin.sym} 360 -650 0 1 {name=l34 sig_type=std_logic lab=pd0}
N 420 -650 440 -650 {lab=vdd}
C {devices/lab_pin.sym} 440 -650 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {Mp1c: unit of Mp1, as Mp1a} 460 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -650 0 0 {name=Mp1d L=2 W=99 nf=1 mult=1 ad=28.71 pd=198.58 as=28.71 ps=198.58 nrd=0.002929 nrs=0.002929 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -680 720 -700 {lab=vdd}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 720 -620 720 -600 {lab=vbm_o}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l37 sig_type=std_logic lab=vbm_o}
N 680 -650 660 -650 {lab=pd0}
C {devices/lab_pin.sym} 660 -650 0 1 {name=l38 sig_type=std_logic lab=pd0}
N 720 -650 740 -650 {lab=vdd}
C {devices/lab_pin.sym} 740 -650 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {Mp1d: unit of Mp1, as Mp1a} 760 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=Mp1e L=2 W=99 nf=1 mult=1 ad=28.71 pd=198.58 as=28.71 ps=198.58 nrd=0.002929 nrs=0.002929 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -680 1020 -700 {lab=vdd}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 1020 -620 1020 -600 {lab=vbm_o}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l41 sig_type=std_logic lab=vbm_o}
N 980 -650 960 -650 {lab=pd0}
C {devices/lab_pin.sym} 960 -650 0 1 {name=l42 sig_type=std_logic lab=pd0}
N 1020 -650 1040 -650 {lab=vdd}
C {devices/lab_pin.sym} 1040 -650 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {Mp1e: unit of Mp1, as Mp1a} 1060 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mp2 L=2 W=128 nf=2 mult=1 ad=18.56 pd=128.58 as=37.12 ps=257.16 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -230 420 -250 {lab=vdd}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 420 -170 420 -150 {lab=vbn}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l45 sig_type=std_logic lab=vbn}
N 380 -200 360 -200 {lab=pd0}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l46 sig_type=std_logic lab=pd0}
N 420 -200 440 -200 {lab=vdd}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {Mp2: about 77 uA into the sink diode Mbn of alolin_buffer, two fingers} 460 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mp3 L=2 W=48 nf=1 mult=1 ad=13.92 pd=96.58 as=13.92 ps=96.58 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -230 720 -250 {lab=vdd}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 720 -170 720 -150 {lab=vrep}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l49 sig_type=std_logic lab=vrep}
N 680 -200 660 -200 {lab=pd0}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l50 sig_type=std_logic lab=pd0}
N 720 -200 740 -200 {lab=vdd}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {Mp3: about 28 uA, the replica's 18 uA plus the ladder's 10 uA} 760 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mp4 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -230 1020 -250 {lab=vdd}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 1020 -170 1020 -150 {lab=vcas}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l53 sig_type=std_logic lab=vcas}
N 980 -200 960 -200 {lab=pd0}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l54 sig_type=std_logic lab=pd0}
N 1020 -200 1040 -200 {lab=vdd}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {Mp4: 10 uA into the cascode stack, as Mp0a} 1060 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mc2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -30 1020 -50 {lab=vcas}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l56 sig_type=std_logic lab=vcas}
N 1020 30 1020 50 {lab=cm}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l57 sig_type=std_logic lab=cm}
N 980 0 960 0 {lab=vcas}
C {devices/lab_pin.sym} 960 0 0 1 {name=l58 sig_type=std_logic lab=vcas}
N 1020 0 1040 0 {lab=vss}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l59 sig_type=std_logic lab=vss}
T {Mc2: stack top, 4 um at 0.15 um on M2's body, so that x follows Rc's drop over process. The width holds vcas to 15 mV sigma over mismatch} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Rc W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
N 980 200 960 200 {lab=vss}
C {devices/lab_pin.sym} 960 200 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1000 170 1000 150 {lab=cm}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l61 sig_type=std_logic lab=cm}
N 1000 230 1000 250 {lab=vss}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Rc: 53 kOhm, 0.52 V at 10 uA puts x near 0.46 V, 0.33 V over M1's Vdsat, and keeps vcas at 1.36 V at ss_cold so that Mp4 stays saturated} 1060 180 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} -500 400 0 0 {name=Cw0 gnd=vss value=2f m=1}
N -500 390 -500 370 {lab=iref}
C {devices/lab_pin.sym} -500 370 0 0 {name=l67 sig_type=std_logic lab=iref}
C {devices/parax_cap.sym} -430 400 0 0 {name=Cw1 gnd=vss value=2f m=1}
N -430 390 -430 370 {lab=pd0}
C {devices/lab_pin.sym} -430 370 0 0 {name=l68 sig_type=std_logic lab=pd0}
C {devices/parax_cap.sym} -360 400 0 0 {name=Cw2 gnd=vss value=2f m=1}
N -360 390 -360 370 {lab=vbm_o}
C {devices/lab_pin.sym} -360 370 0 0 {name=l69 sig_type=std_logic lab=vbm_o}
C {devices/parax_cap.sym} -290 400 0 0 {name=Cw3 gnd=vss value=2f m=1}
N -290 390 -290 370 {lab=vbn}
C {devices/lab_pin.sym} -290 370 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/parax_cap.sym} -220 400 0 0 {name=Cw4 gnd=vss value=2f m=1}
N -220 390 -220 370 {lab=vrep}
C {devices/lab_pin.sym} -220 370 0 0 {name=l71 sig_type=std_logic lab=vrep}
C {devices/parax_cap.sym} -150 400 0 0 {name=Cw5 gnd=vss value=2f m=1}
N -150 390 -150 370 {lab=ilad}
C {devices/lab_pin.sym} -150 370 0 0 {name=l72 sig_type=std_logic lab=ilad}
C {devices/parax_cap.sym} -80 400 0 0 {name=Cw6 gnd=vss value=2f m=1}
N -80 390 -80 370 {lab=vcas}
C {devices/lab_pin.sym} -80 370 0 0 {name=l73 sig_type=std_logic lab=vcas}
C {devices/parax_cap.sym} -10 400 0 0 {name=Cw7 gnd=vss value=2f m=1}
N -10 390 -10 370 {lab=cm}
C {devices/lab_pin.sym} -10 370 0 0 {name=l74 sig_type=std_logic lab=cm}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=Mep0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 670 -180 650 {lab=vdd}
C {devices/lab_pin.sym} -180 650 0 0 {name=l300 sig_type=std_logic lab=vdd}
N -180 730 -180 750 {lab=enb}
C {devices/lab_pin.sym} -180 750 0 0 {name=l301 sig_type=std_logic lab=enb}
N -220 700 -240 700 {lab=en}
C {devices/lab_pin.sym} -240 700 0 1 {name=l302 sig_type=std_logic lab=en}
N -180 700 -160 700 {lab=vdd}
C {devices/lab_pin.sym} -160 700 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {Mep0, Men0: first inverter of en, minimum size, so that a slow or weak en still gives the second a full rail} -140 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 850 0 0 {name=Men0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 820 -180 800 {lab=enb}
C {devices/lab_pin.sym} -180 800 0 0 {name=l304 sig_type=std_logic lab=enb}
N -180 880 -180 900 {lab=vss}
C {devices/lab_pin.sym} -180 900 0 0 {name=l305 sig_type=std_logic lab=vss}
N -220 850 -240 850 {lab=en}
C {devices/lab_pin.sym} -240 850 0 1 {name=l306 sig_type=std_logic lab=en}
N -180 850 -160 850 {lab=vss}
C {devices/lab_pin.sym} -160 850 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=Mep1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 670 120 650 {lab=vdd}
C {devices/lab_pin.sym} 120 650 0 0 {name=l308 sig_type=std_logic lab=vdd}
N 120 730 120 750 {lab=enr}
C {devices/lab_pin.sym} 120 750 0 0 {name=l309 sig_type=std_logic lab=enr}
N 80 700 60 700 {lab=enb}
C {devices/lab_pin.sym} 60 700 0 1 {name=l310 sig_type=std_logic lab=enb}
N 120 700 140 700 {lab=vdd}
C {devices/lab_pin.sym} 140 700 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {Mep1, Men1: second inverter of en, minimum size, drives Msw and Mpu} 160 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=Men1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 820 120 800 {lab=enr}
C {devices/lab_pin.sym} 120 800 0 0 {name=l312 sig_type=std_logic lab=enr}
N 120 880 120 900 {lab=vss}
C {devices/lab_pin.sym} 120 900 0 0 {name=l313 sig_type=std_logic lab=vss}
N 80 850 60 850 {lab=enb}
C {devices/lab_pin.sym} 60 850 0 1 {name=l314 sig_type=std_logic lab=enb}
N 120 850 140 850 {lab=vss}
C {devices/lab_pin.sym} 140 850 0 0 {name=l315 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Msw L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 670 420 650 {lab=iref}
C {devices/lab_pin.sym} 420 650 0 0 {name=l316 sig_type=std_logic lab=iref}
N 420 730 420 750 {lab=ng}
C {devices/lab_pin.sym} 420 750 0 0 {name=l317 sig_type=std_logic lab=ng}
N 380 700 360 700 {lab=enr}
C {devices/lab_pin.sym} 360 700 0 1 {name=l318 sig_type=std_logic lab=enr}
N 420 700 440 700 {lab=vss}
C {devices/lab_pin.sym} 440 700 0 0 {name=l319 sig_type=std_logic lab=vss}
T {Msw: closes Mref's diode while en is high. It carries no DC, so the mirror gates keep Mref's voltage. Open with en low, so iref draws nothing} 460 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=Mng L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 820 420 800 {lab=ng}
C {devices/lab_pin.sym} 420 800 0 0 {name=l320 sig_type=std_logic lab=ng}
N 420 880 420 900 {lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l321 sig_type=std_logic lab=vss}
N 380 850 360 850 {lab=enb}
C {devices/lab_pin.sym} 360 850 0 1 {name=l322 sig_type=std_logic lab=enb}
N 420 850 440 850 {lab=vss}
C {devices/lab_pin.sym} 440 850 0 0 {name=l323 sig_type=std_logic lab=vss}
T {Mng: holds the NMOS mirror gates at vss with en low, minimum size} 460 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=Mpu L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 670 720 650 {lab=vdd}
C {devices/lab_pin.sym} 720 650 0 0 {name=l324 sig_type=std_logic lab=vdd}
N 720 730 720 750 {lab=pd0}
C {devices/lab_pin.sym} 720 750 0 0 {name=l325 sig_type=std_logic lab=pd0}
N 680 700 660 700 {lab=enr}
C {devices/lab_pin.sym} 660 700 0 1 {name=l326 sig_type=std_logic lab=enr}
N 720 700 740 700 {lab=vdd}
C {devices/lab_pin.sym} 740 700 0 0 {name=l327 sig_type=std_logic lab=vdd}
T {Mpu: holds the PMOS mirror gates at vdd with en low, minimum size} 760 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=Mdbm L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 820 720 800 {lab=vbm_o}
C {devices/lab_pin.sym} 720 800 0 0 {name=l328 sig_type=std_logic lab=vbm_o}
N 720 880 720 900 {lab=vss}
C {devices/lab_pin.sym} 720 900 0 0 {name=l329 sig_type=std_logic lab=vss}
N 680 850 660 850 {lab=enb}
C {devices/lab_pin.sym} 660 850 0 1 {name=l330 sig_type=std_logic lab=enb}
N 720 850 740 850 {lab=vss}
C {devices/lab_pin.sym} 740 850 0 0 {name=l331 sig_type=std_logic lab=vss}
T {Mdbm: pulls vbm_o and so M1's gate through Rb to vss with en low. Off with en high, it leaks about a nanoampere against Mb1's 300 uA} 760 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=Mdbn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 670 1020 650 {lab=vbn}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l332 sig_type=std_logic lab=vbn}
N 1020 730 1020 750 {lab=vss}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l333 sig_type=std_logic lab=vss}
N 980 700 960 700 {lab=enb}
C {devices/lab_pin.sym} 960 700 0 1 {name=l334 sig_type=std_logic lab=enb}
N 1020 700 1040 700 {lab=vss}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l335 sig_type=std_logic lab=vss}
T {Mdbn: pulls vbn to vss with en low, turning the follower's sink off} 1060 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=Mdrep L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 820 1020 800 {lab=vrep}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l336 sig_type=std_logic lab=vrep}
N 1020 880 1020 900 {lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l337 sig_type=std_logic lab=vss}
N 980 850 960 850 {lab=enb}
C {devices/lab_pin.sym} 960 850 0 1 {name=l338 sig_type=std_logic lab=enb}
N 1020 850 1040 850 {lab=vss}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l339 sig_type=std_logic lab=vss}
T {Mdrep: pulls vrep and the ladder below it to vss with en low} 1060 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=Mdcas L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 670 1320 650 {lab=vcas}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l340 sig_type=std_logic lab=vcas}
N 1320 730 1320 750 {lab=vss}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l341 sig_type=std_logic lab=vss}
N 1280 700 1260 700 {lab=enb}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l342 sig_type=std_logic lab=enb}
N 1320 700 1340 700 {lab=vss}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l343 sig_type=std_logic lab=vss}
T {Mdcas: pulls vcas to vss with en low, so that M1 and M2 leak as a stack. 1 um discharges Ccas (3.6 pF) in well under a microsecond} 1360 680 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 60 400 0 0 {name=Cw8 gnd=vss value=2f m=1}
N 60 390 60 370 {lab=ng}
C {devices/lab_pin.sym} 60 370 0 0 {name=l344 sig_type=std_logic lab=ng}
C {devices/parax_cap.sym} 130 400 0 0 {name=Cw9 gnd=vss value=2f m=1}
N 130 390 130 370 {lab=enb}
C {devices/lab_pin.sym} 130 370 0 0 {name=l345 sig_type=std_logic lab=enb}
C {devices/parax_cap.sym} 200 400 0 0 {name=Cw10 gnd=vss value=2f m=1}
N 200 390 200 370 {lab=enr}
C {devices/lab_pin.sym} 200 370 0 0 {name=l346 sig_type=std_logic lab=enr}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=Mn1b L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 970 120 950 {lab=pd0}
C {devices/lab_pin.sym} 120 950 0 0 {name=l360 sig_type=std_logic lab=pd0}
N 120 1030 120 1050 {lab=vss}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l361 sig_type=std_logic lab=vss}
N 80 1000 60 1000 {lab=ng}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l362 sig_type=std_logic lab=ng}
N 120 1000 140 1000 {lab=vss}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l363 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mp0b L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 970 420 950 {lab=vdd}
C {devices/lab_pin.sym} 420 950 0 0 {name=l364 sig_type=std_logic lab=vdd}
N 420 1030 420 1050 {lab=pd0}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l365 sig_type=std_logic lab=pd0}
N 380 1000 360 1000 {lab=pd0}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l366 sig_type=std_logic lab=pd0}
N 420 1000 440 1000 {lab=vdd}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l367 sig_type=std_logic lab=vdd}
