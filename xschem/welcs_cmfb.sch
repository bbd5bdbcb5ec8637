v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_cmfb.sch   switched-capacitor common-mode feedback} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=zp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=zn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=cmfb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=park}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ctln}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ctlp}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=vcmn}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=vcmp}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDNna L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=set_b}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=cmfb}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {nor2, series pmos three times the nmos} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MDNnb L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=set_b}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=park}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MDNpa L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=cmfb}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=mdn_m}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MDNpb L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 1 {name=l13 lab=mdn_m}
C {lab_pin.sym} 1240 -300 0 0 {name=l14 lab=park}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=set_b}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -300 0 0 {name=MDGn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l17 lab=set_g}
C {lab_pin.sym} 1660 -300 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 1700 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 -300 0 1 {name=l20 lab=vss}
T {inverter, pmos twice the nmos} 1740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MDGp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l22 lab=set_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l23 lab=set_g}
C {lab_pin.sym} 2120 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -300 0 0 {name=MDBn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -330 0 1 {name=l25 lab=set_gb}
C {lab_pin.sym} 2500 -300 0 0 {name=l26 lab=set_g}
C {lab_pin.sym} 2540 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2540 -300 0 1 {name=l28 lab=vss}
T {inverter, pmos twice the nmos} 2580 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -300 0 0 {name=MDBp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2920 -300 0 0 {name=l30 lab=set_g}
C {lab_pin.sym} 2960 -270 0 1 {name=l31 lab=set_gb}
C {lab_pin.sym} 2960 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MSNn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l33 lab=ctln}
C {lab_pin.sym} -20 -80 0 0 {name=l34 lab=set_g}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=vcmn}
C {lab_pin.sym} 20 -80 0 1 {name=l36 lab=vss}
T {control node to its nominal level} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -80 0 0 {name=MSNp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l37 lab=vcmn}
C {lab_pin.sym} 400 -80 0 0 {name=l38 lab=set_gb}
C {lab_pin.sym} 440 -50 0 1 {name=l39 lab=ctln}
C {lab_pin.sym} 440 -80 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -80 0 0 {name=MSPn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -110 0 1 {name=l41 lab=ctlp}
C {lab_pin.sym} 820 -80 0 0 {name=l42 lab=set_g}
C {lab_pin.sym} 860 -50 0 1 {name=l43 lab=vcmp}
C {lab_pin.sym} 860 -80 0 1 {name=l44 lab=vss}
T {lvt transmission gate} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -80 0 0 {name=MSPp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -110 0 1 {name=l45 lab=vcmp}
C {lab_pin.sym} 1240 -80 0 0 {name=l46 lab=set_gb}
C {lab_pin.sym} 1280 -50 0 1 {name=l47 lab=ctlp}
C {lab_pin.sym} 1280 -80 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CNP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 1 {name=l49 lab=zp}
C {lab_pin.sym} 0 270 0 1 {name=l50 lab=ctln}
T {5 fF sense} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 0 0 {name=CNN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l51 lab=zn}
C {lab_pin.sym} 420 270 0 1 {name=l52 lab=ctln}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 240 0 0 {name=CPP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 1 {name=l53 lab=zp}
C {lab_pin.sym} 840 270 0 1 {name=l54 lab=ctlp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 240 0 0 {name=CPN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l55 lab=zn}
C {lab_pin.sym} 1260 270 0 1 {name=l56 lab=ctlp}
C {capa.sym} 0 560 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 530 0 1 {name=l57 lab=ctln}
C {lab_pin.sym} 0 590 0 1 {name=l58 lab=vss}
T {2 fF control line} 40 500 0 0 0.2 0.2 {}
C {capa.sym} 420 560 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 530 0 1 {name=l59 lab=ctlp}
C {lab_pin.sym} 420 590 0 1 {name=l60 lab=vss}
T {2 fF control line} 460 500 0 0 0.2 0.2 {}
