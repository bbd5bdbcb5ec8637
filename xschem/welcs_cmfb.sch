v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_cmfb.sch   switched-capacitor common-mode feedback} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=zp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=zn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=cmfb}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=park}
C {opin.sym} -200 0 0 0 {name=p6 lab=ctln}
C {opin.sym} -200 40 0 0 {name=p7 lab=ctlp}
C {ipin.sym} -200 80 0 0 {name=p8 lab=vcmn}
C {ipin.sym} -200 120 0 0 {name=p9 lab=vcmp}
C {iopin.sym} -200 160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vss}
T {Set phase: control nodes to their nominal level} 380 -50 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MDNna L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=set_b}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=cmfb}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l4 lab=vss}
T {nor2, series PMOS three times the NMOS} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MDNnb L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l5 lab=set_b}
C {lab_pin.sym} 800 100 0 0 {name=l6 lab=park}
C {lab_pin.sym} 840 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l8 lab=vss}
T {parallel pull-down} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MDNpa L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l10 lab=cmfb}
C {lab_pin.sym} 1260 130 0 1 {name=l11 lab=mdn_m}
C {lab_pin.sym} 1260 100 0 1 {name=l12 lab=vdd}
T {series pull-up} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=MDNpb L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=mdn_m}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=park}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=set_b}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vdd}
T {series pull-up} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=MDGn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l17 lab=set_g}
C {lab_pin.sym} 2060 100 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 2100 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 100 0 1 {name=l20 lab=vss}
T {minimum inverter, PMOS twice the NMOS} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MDGp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2480 100 0 0 {name=l22 lab=set_b}
C {lab_pin.sym} 2520 130 0 1 {name=l23 lab=set_g}
C {lab_pin.sym} 2520 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 100 0 0 {name=MDBn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 70 0 1 {name=l25 lab=set_gb}
C {lab_pin.sym} 2900 100 0 0 {name=l26 lab=set_g}
C {lab_pin.sym} 2940 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2940 100 0 1 {name=l28 lab=vss}
T {minimum inverter, PMOS twice the NMOS} 2980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 100 0 0 {name=MDBp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3320 100 0 0 {name=l30 lab=set_g}
C {lab_pin.sym} 3360 130 0 1 {name=l31 lab=set_gb}
C {lab_pin.sym} 3360 100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MSNn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=ctln}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=set_g}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=vcmn}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=vss}
T {control node to its nominal level} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 300 0 0 {name=MSNp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l37 lab=vcmn}
C {lab_pin.sym} 800 300 0 0 {name=l38 lab=set_gb}
C {lab_pin.sym} 840 330 0 1 {name=l39 lab=ctln}
C {lab_pin.sym} 840 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=MSPn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l41 lab=ctlp}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=set_g}
C {lab_pin.sym} 1260 330 0 1 {name=l43 lab=vcmp}
C {lab_pin.sym} 1260 300 0 1 {name=l44 lab=vss}
T {as MSNn} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 300 0 0 {name=MSPp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l45 lab=vcmp}
C {lab_pin.sym} 1640 300 0 0 {name=l46 lab=set_gb}
C {lab_pin.sym} 1680 330 0 1 {name=l47 lab=ctlp}
C {lab_pin.sym} 1680 300 0 1 {name=l48 lab=vdd}
T {Sense capacitors} 380 450 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CNP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=zp}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=ctln}
T {5 fF sense} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 600 0 0 {name=CNN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l51 lab=zn}
C {lab_pin.sym} 820 630 0 1 {name=l52 lab=ctln}
T {matched to CNP} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=CPP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l53 lab=zp}
C {lab_pin.sym} 1240 630 0 1 {name=l54 lab=ctlp}
T {matched to CNP} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 600 0 0 {name=CPN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l55 lab=zn}
C {lab_pin.sym} 1660 630 0 1 {name=l56 lab=ctlp}
T {matched to CNP} 1720 540 0 0 0.2 0.2 {}
C {capa.sym} 2080 600 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2080 570 0 1 {name=l57 lab=ctln}
C {lab_pin.sym} 2080 630 0 1 {name=l58 lab=vss}
T {2 fF control line} 2120 540 0 0 0.2 0.2 {}
C {capa.sym} 2500 600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2500 570 0 1 {name=l59 lab=ctlp}
C {lab_pin.sym} 2500 630 0 1 {name=l60 lab=vss}
T {2 fF control line} 2540 540 0 0 0.2 0.2 {}
