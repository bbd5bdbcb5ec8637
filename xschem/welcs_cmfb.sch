v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_cmfb.sch   switched-capacitor common-mode feedback
------------------------------------------------------------} -440 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=zp}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=zn}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=cmfb}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=park}
C {opin.sym} -300 -280 0 0 {name=p6 lab=ctln}
C {opin.sym} -300 -240 0 0 {name=p7 lab=ctlp}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=vcmn}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=vcmp}
C {iopin.sym} -300 -200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p11 lab=vss}

T {Set-phase driver} -80 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MDNpa L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
N 20 -160 40 -160 {lab=vdd}
C {lab_pin.sym} 40 -160 0 1 {name=l2 lab=vdd}
N 20 -130 20 -110 {lab=mdn_m}
C {lab_wire.sym} 20 -120 0 1 {name=l3 lab=mdn_m}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MDNpb L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -80 40 -80 {lab=vdd}
C {lab_pin.sym} 40 -80 0 1 {name=l4 lab=vdd}
N -20 -80 -40 -80 {lab=park}
C {lab_pin.sym} -40 -80 0 0 {name=l5 lab=park}
N -20 -160 -60 -160 {lab=cmfb}
N -60 -160 -60 -60 {lab=cmfb}
N -60 -60 -60 30 {lab=cmfb}
N -60 30 -20 30 {lab=cmfb}
N -100 -60 -60 -60 {lab=cmfb}
C {lab_pin.sym} -100 -60 0 0 {name=l6 lab=cmfb}
N 20 -50 20 -20 {lab=set_b}
N 20 -20 20 0 {lab=set_b}
N 20 -20 180 -20 {lab=set_b}
N 180 -20 180 0 {lab=set_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=MDNna L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 30 0 0 {name=MDNnb L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 30 140 30 {lab=park}
C {lab_pin.sym} 120 30 0 0 {name=l8 lab=park}
N 180 30 200 30 {lab=vss}
C {lab_pin.sym} 200 30 0 1 {name=l9 lab=vss}
N 20 60 20 80 {lab=vss}
N 20 80 100 80 {lab=vss}
N 100 80 180 80 {lab=vss}
N 180 80 180 60 {lab=vss}
C {lab_pin.sym} 100 80 3 0 {name=l10 lab=vss}
T {nor2 of cmfb and park, series PMOS three times the NMOS} -80 110 0 0 0.2 0.2 {}

N 180 -20 280 -20 {lab=set_b}
C {lab_wire.sym} 240 -20 0 0 {name=l11 lab=set_b}
C {sky130_fd_pr/pfet_01v8.sym} 320 -70 0 0 {name=MDGp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -100 0 1 {name=l12 lab=vdd}
N 340 -70 360 -70 {lab=vdd}
C {lab_pin.sym} 360 -70 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 30 0 0 {name=MDGn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 60 0 1 {name=l14 lab=vss}
N 340 30 360 30 {lab=vss}
C {lab_pin.sym} 360 30 0 1 {name=l15 lab=vss}
N 300 -70 280 -70 {lab=set_b}
N 280 -70 280 -20 {lab=set_b}
N 280 -20 280 30 {lab=set_b}
N 280 30 300 30 {lab=set_b}
N 340 -40 340 -20 {lab=set_g}
N 340 -20 340 0 {lab=set_g}
N 340 -20 440 -20 {lab=set_g}
C {lab_wire.sym} 400 -20 0 0 {name=l16 lab=set_g}
T {minimum inverter, PMOS twice the NMOS} 260 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 480 -70 0 0 {name=MDBp L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -100 0 1 {name=l17 lab=vdd}
N 500 -70 520 -70 {lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 30 0 0 {name=MDBn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 60 0 1 {name=l19 lab=vss}
N 500 30 520 30 {lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l20 lab=vss}
N 460 -70 440 -70 {lab=set_g}
N 440 -70 440 -20 {lab=set_g}
N 440 -20 440 30 {lab=set_g}
N 440 30 460 30 {lab=set_g}
N 500 -40 500 -20 {lab=set_gb}
N 500 -20 500 0 {lab=set_gb}
N 500 -20 580 -20 {lab=set_gb}
C {lab_pin.sym} 580 -20 0 1 {name=l21 lab=set_gb}
T {as MDG} 460 110 0 0 0.2 0.2 {}

T {Control-node switches} -80 260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MSNp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 1 {name=l22 lab=vdd}
N -20 400 -40 400 {lab=set_gb}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=set_gb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 400 2 0 {name=MSNn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 120 400 100 400 {lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l24 lab=vss}
N 160 400 180 400 {lab=set_g}
C {lab_pin.sym} 180 400 0 1 {name=l25 lab=set_g}
N 20 370 20 350 {lab=vcmn}
N 20 350 70 350 {lab=vcmn}
N 70 350 120 350 {lab=vcmn}
N 120 350 120 370 {lab=vcmn}
C {lab_pin.sym} 70 350 3 1 {name=l26 lab=vcmn}
N 20 430 20 450 {lab=ctln}
N 20 450 70 450 {lab=ctln}
N 70 450 120 450 {lab=ctln}
N 120 450 120 430 {lab=ctln}
N 70 450 70 500 {lab=ctln}
T {lvt gate of 0.84/0.35 and 0.42/0.15, small to leave little charge on ctln} -80 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 2 1 {name=MSPn L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 340 400 360 400 {lab=vss}
C {lab_pin.sym} 360 400 0 1 {name=l27 lab=vss}
N 300 400 280 400 {lab=set_g}
C {lab_pin.sym} 280 400 0 0 {name=l28 lab=set_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 1 {name=MSPp L=0.35 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 400 420 400 {lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l29 lab=vdd}
N 480 400 500 400 {lab=set_gb}
C {lab_pin.sym} 500 400 0 1 {name=l30 lab=set_gb}
N 340 370 340 350 {lab=vcmp}
N 340 350 390 350 {lab=vcmp}
N 390 350 440 350 {lab=vcmp}
N 440 350 440 370 {lab=vcmp}
C {lab_pin.sym} 390 350 3 1 {name=l31 lab=vcmp}
N 340 430 340 450 {lab=ctlp}
N 340 450 390 450 {lab=ctlp}
N 390 450 440 450 {lab=ctlp}
N 440 450 440 430 {lab=ctlp}
N 390 450 390 500 {lab=ctlp}
T {matched to the ctln gate} 320 300 0 0 0.2 0.2 {}

T {Sense capacitors} -80 660 0 0 0.5 0.5 {}
C {capa.sym} -60 560 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -60 590 0 0 {name=l32 lab=vss}
N -60 530 -60 500 {lab=ctln}
N -60 500 20 500 {lab=ctln}
C {lab_pin.sym} -60 500 0 0 {name=l33 lab=ctln}
N 20 500 70 500 {lab=ctln}
N 70 500 120 500 {lab=ctln}
N 20 500 20 530 {lab=ctln}
N 120 500 120 530 {lab=ctln}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 560 2 0 {name=CNP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
N 20 590 20 610 {lab=zp}
C {lab_pin.sym} 20 610 0 0 {name=l34 lab=zp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 560 2 0 {name=CNN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
N 120 590 120 610 {lab=zn}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=zn}
T {1.4 um square, about 5 fF from each output} -80 700 0 0 0.2 0.2 {}
T {wire estimate of 2 fF on each control line} -80 730 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 340 560 2 0 {name=CPN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
N 340 590 340 610 {lab=zn}
C {lab_pin.sym} 340 610 0 0 {name=l36 lab=zn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 560 2 0 {name=CPP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
N 440 590 440 610 {lab=zp}
C {lab_pin.sym} 440 610 0 1 {name=l37 lab=zp}
N 340 500 390 500 {lab=ctlp}
N 390 500 440 500 {lab=ctlp}
N 340 500 340 530 {lab=ctlp}
N 440 500 440 530 {lab=ctlp}
N 440 500 520 500 {lab=ctlp}
N 520 500 520 530 {lab=ctlp}
C {lab_pin.sym} 520 500 0 1 {name=l38 lab=ctlp}
C {capa.sym} 520 560 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 590 0 1 {name=l39 lab=vss}
T {matched to the ctln capacitors} 320 700 0 0 0.2 0.2 {}
