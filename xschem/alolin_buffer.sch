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
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Msf L=0.15 W=120 nf=24 mult=1 ad=17.4 pd=126.96 as=18.85 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -150 {lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l_Msf_vdd_20_-150 sig_type=std_logic lab=vdd}
N 20 -70 20 -50 {lab=out}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l_Msf_out_20_-50 sig_type=std_logic lab=out}
N -20 -100 -40 -100 {lab=in}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l_Msf_in_-40_-100 sig_type=std_logic lab=in}
N 20 -100 40 -100 {lab=vss}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l_Msf_vss_40_-100 sig_type=std_logic lab=vss}
T {Msf follower: 120 um in 24 fingers contacted at both ends keeps its gate-source swing, and so its IM3, low} 60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Msk L=0.5 W=30 nf=20 mult=1 ad=4.35 pd=35.8 as=4.785 ps=39.38 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 120 20 100 {lab=out}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_Msk_out_20_100 sig_type=std_logic lab=out}
N 20 180 20 200 {lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Msk_vss_20_200 sig_type=std_logic lab=vss}
N -20 150 -40 150 {lab=k}
C {devices/lab_pin.sym} -40 150 0 1 {name=l_Msk_k_-40_150 sig_type=std_logic lab=k}
N 20 150 40 150 {lab=vss}
C {devices/lab_pin.sym} 40 150 0 0 {name=l_Msk_vss_40_150 sig_type=std_logic lab=vss}
T {Msk sink: 20 fingers, 20 times Mbn. L 0.5 keeps its gate small, so the lagging drive loads the tank little} 60 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mbn L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 370 20 350 {lab=vbn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l_Mbn_vbn_20_350 sig_type=std_logic lab=vbn}
N 20 430 20 450 {lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l_Mbn_vss_20_450 sig_type=std_logic lab=vss}
N -20 400 -40 400 {lab=vbn}
C {devices/lab_pin.sym} -40 400 0 1 {name=l_Mbn_vbn_-40_400 sig_type=std_logic lab=vbn}
N 20 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l_Mbn_vss_40_400 sig_type=std_logic lab=vss}
T {Mbn: sink diode, one finger of the sink's own size, fed from Mp2 in alolin_bias} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mbd L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 370 320 350 {lab=vbn}
C {devices/lab_pin.sym} 320 350 0 0 {name=l_Mbd_vbn_320_350 sig_type=std_logic lab=vbn}
N 320 430 320 450 {lab=vss}
C {devices/lab_pin.sym} 320 450 0 0 {name=l_Mbd_vss_320_450 sig_type=std_logic lab=vss}
N 280 400 260 400 {lab=vss}
C {devices/lab_pin.sym} 260 400 0 1 {name=l_Mbd_vss_260_400 sig_type=std_logic lab=vss}
N 320 400 340 400 {lab=vss}
C {devices/lab_pin.sym} 340 400 0 0 {name=l_Mbd_vss_340_400 sig_type=std_logic lab=vss}
T {Mbd: the dummy finger beside the diode's drain, held off} 360 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 150 0 0 {name=Cs model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -300 120 -300 100 {lab=m}
C {devices/lab_pin.sym} -300 100 0 0 {name=l_-300_100 sig_type=std_logic lab=m}
N -300 180 -300 200 {lab=in}
C {devices/lab_pin.sym} -300 200 0 0 {name=l_-300_200 sig_type=std_logic lab=in}
T {Cs: 0.2 pF carries the tank's swing to the sink gate, large against the gate} -260 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 400 0 0 {name=Rs L=1.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N -300 370 -300 350 {lab=m}
C {devices/lab_pin.sym} -300 350 0 0 {name=l_-300_350 sig_type=std_logic lab=m}
N -300 430 -300 450 {lab=k}
C {devices/lab_pin.sym} -300 450 0 0 {name=l_-300_450 sig_type=std_logic lab=k}
N -320 400 -340 400 {lab=vss}
C {devices/lab_pin.sym} -340 400 0 1 {name=l_-340_400 sig_type=std_logic lab=vss}
T {Rs: 1.25 kohm with the sink's gate lags the drive about 65 degrees, so that the sink pulls hardest while rfout falls} -260 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 650 0 0 {name=Rb L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N -300 620 -300 600 {lab=vbn}
C {devices/lab_pin.sym} -300 600 0 0 {name=l_-300_600 sig_type=std_logic lab=vbn}
N -300 680 -300 700 {lab=k}
C {devices/lab_pin.sym} -300 700 0 0 {name=l_-300_700 sig_type=std_logic lab=k}
N -320 650 -340 650 {lab=vss}
C {devices/lab_pin.sym} -340 650 0 1 {name=l_-340_650 sig_type=std_logic lab=vss}
T {Rb: 23 kohm biases the sink gate from Mbn, far above Rs so that the diode does not shunt the drive} -260 630 0 0 0.25 0.25 {}
