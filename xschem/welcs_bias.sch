v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_bias.sch   cascode bias generator fed from ibias} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vcnf}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vcpf}
C {opin.sym} -400 -160 0 0 {name=p7 lab=vcnm}
C {opin.sym} -400 -120 0 0 {name=p8 lab=vcpm}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vcmn}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vcmp}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB0 L=2 W=0.84 nf=1 mult=2 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {input diode, 10 uA} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MB1 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=vss}
T {5 uA} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -300 0 0 {name=MB2C L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=s_bp}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=vcpf}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=s_bp}
T {drain held at the folding-node level} 900 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MB2 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=s_bp}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=vdd}
T {folding source unit} 1320 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MB4 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1700 -270 0 1 {name=l19 lab=s_b4}
C {lab_pin.sym} 1700 -300 0 1 {name=l20 lab=vdd}
T {5 uA} 1740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MB4C L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l21 lab=s_b4}
C {lab_pin.sym} 2080 -300 0 0 {name=l22 lab=vcpf}
C {lab_pin.sym} 2120 -270 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 2120 -300 0 1 {name=l24 lab=s_b4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -300 0 0 {name=MB3C L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -330 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 2500 -300 0 0 {name=l26 lab=vcnf}
C {lab_pin.sym} 2540 -270 0 1 {name=l27 lab=s_bn}
C {lab_pin.sym} 2540 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -300 0 0 {name=MB3 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -330 0 1 {name=l29 lab=s_bn}
C {lab_pin.sym} 2920 -300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 2960 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2960 -300 0 1 {name=l32 lab=vss}
T {folding sink unit} 3000 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MA0 L=2.5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=s_cpf}
C {lab_pin.sym} 20 -80 0 1 {name=l36 lab=vdd}
T {4 uA} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -80 0 0 {name=MA1 L=0.5 W=60 nf=1 mult=1 ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l37 lab=s_cpf}
C {lab_pin.sym} 400 -80 0 0 {name=l38 lab=s_cpf}
C {lab_pin.sym} 440 -50 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 440 -80 0 1 {name=l40 lab=vcm}
T {sets F1 - vcm, own p-well} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -80 0 0 {name=MA2 L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -110 0 1 {name=l41 lab=s_cpf}
C {lab_pin.sym} 820 -80 0 0 {name=l42 lab=vcpf}
C {lab_pin.sym} 860 -50 0 1 {name=l43 lab=vcpf}
C {lab_pin.sym} 860 -80 0 1 {name=l44 lab=s_cpf}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -80 0 0 {name=MA3 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -110 0 1 {name=l45 lab=vcpf}
C {lab_pin.sym} 1240 -80 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1280 -50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 -80 0 1 {name=l48 lab=vss}
T {2 uA} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -80 0 0 {name=MA4 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1660 -80 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1700 -50 0 1 {name=l51 lab=vcnf}
C {lab_pin.sym} 1700 -80 0 1 {name=l52 lab=vdd}
T {2 uA} 1740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -80 0 0 {name=MA5 L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l53 lab=vcnf}
C {lab_pin.sym} 2080 -80 0 0 {name=l54 lab=vcnf}
C {lab_pin.sym} 2120 -50 0 1 {name=l55 lab=s_cnf}
C {lab_pin.sym} 2120 -80 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -80 0 0 {name=MA6 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -110 0 1 {name=l57 lab=s_cnf}
C {lab_pin.sym} 2500 -80 0 0 {name=l58 lab=s_cnf}
C {lab_pin.sym} 2540 -50 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2540 -80 0 1 {name=l60 lab=vss}
T {sets F2} 2580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -80 0 0 {name=MA7 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -110 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2920 -80 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2960 -50 0 1 {name=l63 lab=vcnm}
C {lab_pin.sym} 2960 -80 0 1 {name=l64 lab=vdd}
T {2 uA} 3000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MA8 L=0.5 W=0.5 nf=1 mult=2 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l65 lab=vcnm}
C {lab_pin.sym} -20 140 0 0 {name=l66 lab=vcnm}
C {lab_pin.sym} 20 170 0 1 {name=l67 lab=s_cnm}
C {lab_pin.sym} 20 140 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 140 0 0 {name=MA9 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l69 lab=s_cnm}
C {lab_pin.sym} 400 140 0 0 {name=l70 lab=s_cnm}
C {lab_pin.sym} 440 170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l72 lab=vss}
T {sets the mirror drains} 480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 140 0 0 {name=MA10 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 820 140 0 0 {name=l74 lab=s_cpm}
C {lab_pin.sym} 860 170 0 1 {name=l75 lab=s_cpm}
C {lab_pin.sym} 860 140 0 1 {name=l76 lab=vdd}
T {sets the mirror drains} 900 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 140 0 0 {name=MA11 L=0.5 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l77 lab=s_cpm}
C {lab_pin.sym} 1240 140 0 0 {name=l78 lab=vcpm}
C {lab_pin.sym} 1280 170 0 1 {name=l79 lab=vcpm}
C {lab_pin.sym} 1280 140 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 140 0 0 {name=MA12 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l81 lab=vcpm}
C {lab_pin.sym} 1660 140 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1700 170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1700 140 0 1 {name=l84 lab=vss}
T {2 uA} 1740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 0 {name=MA13 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 140 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 2120 170 0 1 {name=l87 lab=vcmn}
C {lab_pin.sym} 2120 140 0 1 {name=l88 lab=vdd}
T {2 uA} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 140 0 0 {name=MA14 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 110 0 1 {name=l89 lab=vcmn}
C {lab_pin.sym} 2500 140 0 0 {name=l90 lab=vcmn}
C {lab_pin.sym} 2540 170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2540 140 0 1 {name=l92 lab=vss}
T {one control unit} 2580 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 140 0 0 {name=MA15 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 110 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2920 140 0 0 {name=l94 lab=vcmp}
C {lab_pin.sym} 2960 170 0 1 {name=l95 lab=vcmp}
C {lab_pin.sym} 2960 140 0 1 {name=l96 lab=vdd}
T {one control unit} 3000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MA16 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l97 lab=vcmp}
C {lab_pin.sym} -20 360 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l100 lab=vss}
T {2 uA} 60 300 0 0 0.2 0.2 {}
