v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_bias.sch   cascode bias generator fed from ibias
------------------------------------------------------------} -440 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 -280 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -240 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 -200 0 0 {name=p5 lab=vcnf}
C {opin.sym} -300 -160 0 0 {name=p6 lab=vcpf}
C {opin.sym} -300 -120 0 0 {name=p7 lab=vcnm}
C {opin.sym} -300 -80 0 0 {name=p8 lab=vcpm}
C {opin.sym} -300 -40 0 0 {name=p9 lab=vcmn}
C {opin.sym} -300 0 0 0 {name=p10 lab=vcmp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}

N 200 -60 400 -60 {lab=vdd}
N 400 -60 600 -60 {lab=vdd}
N 600 -60 900 -60 {lab=vdd}
N 900 -60 1100 -60 {lab=vdd}
N 1100 -60 1300 -60 {lab=vdd}
N 1300 -60 1500 -60 {lab=vdd}
N 1500 -60 1700 -60 {lab=vdd}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=vdd}
N 0 360 200 360 {lab=vss}
N 200 360 400 360 {lab=vss}
N 400 360 600 360 {lab=vss}
N 600 360 900 360 {lab=vss}
N 900 360 1100 360 {lab=vss}
N 1100 360 1300 360 {lab=vss}
N 1300 360 1500 360 {lab=vss}
N 1500 360 1700 360 {lab=vss}
C {lab_pin.sym} 0 360 0 0 {name=l2 lab=vss}

T {Folding source and sink gates} -40 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 1 {name=MB0 L=2 W=0.84 nf=1 mult=2 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 330 0 360 {lab=vss}
N 0 300 -20 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=vss}
N 0 270 0 250 {lab=ibias}
N 0 250 0 200 {lab=ibias}
C {lab_pin.sym} 0 200 0 0 {name=l4 lab=ibias}
N 40 300 80 300 {lab=ibias}
N 80 300 80 250 {lab=ibias}
N 80 250 0 250 {lab=ibias}
N 80 300 160 300 {lab=ibias}
T {input diode, 10 uA in 2 units} -40 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 180 0 0 0 {name=MB2 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -60 200 -30 {lab=vdd}
N 200 0 220 0 {lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=vdd}
N 160 0 140 0 {lab=vbp}
N 140 0 140 150 {lab=vbp}
N 140 150 200 150 {lab=vbp}
N 200 30 200 50 {lab=s_bp}
N 200 50 200 70 {lab=s_bp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 100 0 1 {name=MB2C L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 200 100 180 100 {lab=s_bp}
N 180 100 180 50 {lab=s_bp}
N 180 50 200 50 {lab=s_bp}
C {lab_wire.sym} 200 40 0 1 {name=l6 lab=s_bp}
N 240 100 260 100 {lab=vcpf}
C {lab_pin.sym} 260 100 0 1 {name=l7 lab=vcpf}
N 200 130 200 150 {lab=vbp}
N 200 150 200 200 {lab=vbp}
N 200 200 200 270 {lab=vbp}
N 200 200 240 200 {lab=vbp}
C {lab_pin.sym} 240 200 0 1 {name=l8 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=MB1 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 300 220 300 {lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l9 lab=vss}
N 200 330 200 360 {lab=vss}
T {MB2 is a folding source unit and MB2C a folding
cascode unit, so vbp copies into the conveyor sources} 120 -140 0 0 0.2 0.2 {}
T {5 uA, half of MB0} 140 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=MB4 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 -60 400 -30 {lab=vdd}
N 400 0 420 0 {lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vdd}
N 360 0 340 0 {lab=vbp}
C {lab_pin.sym} 340 0 0 0 {name=l11 lab=vbp}
N 400 30 400 50 {lab=s_b4}
N 400 50 400 70 {lab=s_b4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 1 {name=MB4C L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 400 100 380 100 {lab=s_b4}
N 380 100 380 50 {lab=s_b4}
N 380 50 400 50 {lab=s_b4}
C {lab_wire.sym} 400 40 0 1 {name=l12 lab=s_b4}
N 440 100 460 100 {lab=vcpf}
C {lab_pin.sym} 460 100 0 1 {name=l13 lab=vcpf}
N 400 130 400 150 {lab=vbn}
N 400 150 400 170 {lab=vbn}
N 400 150 440 150 {lab=vbn}
C {lab_pin.sym} 440 150 0 1 {name=l14 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 1 {name=MB3C L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 400 200 380 200 {lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l15 lab=vss}
N 440 200 460 200 {lab=vcnf}
C {lab_pin.sym} 460 200 0 1 {name=l16 lab=vcnf}
N 400 230 400 250 {lab=s_bn}
N 400 250 400 270 {lab=s_bn}
C {lab_wire.sym} 400 260 0 1 {name=l17 lab=s_bn}
C {sky130_fd_pr/nfet_01v8.sym} 380 300 0 0 {name=MB3 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 300 340 300 {lab=vbn}
N 340 300 340 150 {lab=vbn}
N 340 150 400 150 {lab=vbn}
N 400 300 420 300 {lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=vss}
N 400 330 400 360 {lab=vss}
T {5 uA into a folding sink unit (MB3)
under a cascode unit (MB3C), which holds
its drain like the folding sinks.
MB4C is as MB2C.} 320 400 0 0 0.2 0.2 {}

T {Cascode and control gates} 500 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MA0 L=2.5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 600 -60 600 -30 {lab=vdd}
N 600 0 620 0 {lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdd}
N 560 0 540 0 {lab=vbp}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=vbp}
N 600 30 600 50 {lab=s_cpf}
N 600 50 600 70 {lab=s_cpf}
N 600 50 620 50 {lab=s_cpf}
N 620 50 700 50 {lab=s_cpf}
N 700 50 760 50 {lab=s_cpf}
N 760 50 760 70 {lab=s_cpf}
C {lab_wire.sym} 730 50 0 0 {name=l21 lab=s_cpf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MA1 L=0.5 W=60 nf=1 mult=1 ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 100 700 100 {lab=s_cpf}
N 700 100 700 50 {lab=s_cpf}
N 760 130 760 140 {lab=vcm}
N 760 140 760 160 {lab=vcm}
N 760 100 780 100 {lab=vcm}
N 780 100 780 140 {lab=vcm}
N 780 140 760 140 {lab=vcm}
C {lab_pin.sym} 760 160 0 0 {name=l22 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 100 0 0 {name=MA2 L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 600 100 620 100 {lab=s_cpf}
N 620 100 620 50 {lab=s_cpf}
N 560 100 540 100 {lab=vcpf}
N 540 100 540 150 {lab=vcpf}
N 540 150 600 150 {lab=vcpf}
N 600 130 600 150 {lab=vcpf}
N 600 150 600 200 {lab=vcpf}
N 600 200 600 270 {lab=vcpf}
N 600 200 640 200 {lab=vcpf}
C {lab_pin.sym} 640 200 0 1 {name=l23 lab=vcpf}
C {sky130_fd_pr/nfet_01v8.sym} 580 300 0 0 {name=MA3 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 560 300 540 300 {lab=ibias}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=ibias}
N 600 300 620 300 {lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l25 lab=vss}
N 600 330 600 360 {lab=vss}
T {4 uA (L 2.5 um) into a 60/0.5 lvt diode on vcm
in its own p-well, which sets F1 - vcm. MA2 is a
folding cascode unit as a diode on 2 uA (MA3, L 5 um).} 520 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MA4 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -60 900 -30 {lab=vdd}
N 900 0 920 0 {lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=vdd}
N 860 0 840 0 {lab=vbp}
C {lab_pin.sym} 840 0 0 0 {name=l27 lab=vbp}
N 900 30 900 100 {lab=vcnf}
N 900 100 900 150 {lab=vcnf}
N 900 150 900 170 {lab=vcnf}
N 900 100 940 100 {lab=vcnf}
C {lab_pin.sym} 940 100 0 1 {name=l28 lab=vcnf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=MA5 L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 860 200 840 200 {lab=vcnf}
N 840 200 840 150 {lab=vcnf}
N 840 150 900 150 {lab=vcnf}
N 900 200 920 200 {lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l29 lab=vss}
N 900 230 900 250 {lab=s_cnf}
N 900 250 900 270 {lab=s_cnf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 300 0 0 {name=MA6 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 860 300 840 300 {lab=s_cnf}
N 840 300 840 250 {lab=s_cnf}
N 840 250 900 250 {lab=s_cnf}
C {lab_wire.sym} 870 250 0 0 {name=l30 lab=s_cnf}
N 900 300 920 300 {lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l31 lab=vss}
N 900 330 900 360 {lab=vss}
T {2 uA (L 5 um) into a folding cascode
unit as a diode (MA5) over a 2/0.5 lvt
diode (MA6) that sets F2} 820 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MA7 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 -60 1100 -30 {lab=vdd}
N 1100 0 1120 0 {lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vdd}
N 1060 0 1040 0 {lab=vbp}
C {lab_pin.sym} 1040 0 0 0 {name=l33 lab=vbp}
N 1100 30 1100 100 {lab=vcnm}
N 1100 100 1100 150 {lab=vcnm}
N 1100 150 1100 170 {lab=vcnm}
N 1100 100 1140 100 {lab=vcnm}
C {lab_pin.sym} 1140 100 0 1 {name=l34 lab=vcnm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=MA8 L=0.5 W=0.5 nf=1 mult=2 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1060 200 1040 200 {lab=vcnm}
N 1040 200 1040 150 {lab=vcnm}
N 1040 150 1100 150 {lab=vcnm}
N 1100 200 1120 200 {lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l35 lab=vss}
N 1100 230 1100 250 {lab=s_cnm}
N 1100 250 1100 270 {lab=s_cnm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 300 0 0 {name=MA9 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1060 300 1040 300 {lab=s_cnm}
N 1040 300 1040 250 {lab=s_cnm}
N 1040 250 1100 250 {lab=s_cnm}
C {lab_wire.sym} 1070 250 0 0 {name=l36 lab=s_cnm}
N 1100 300 1120 300 {lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l37 lab=vss}
N 1100 330 1100 360 {lab=vss}
T {2 uA into two mirror cascode
units as a diode (MA8) over a
4/0.5 diode (MA9) that sets
the mirror drains} 1020 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MA10 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1300 -60 1300 -30 {lab=vdd}
N 1300 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l38 lab=vdd}
N 1260 0 1240 0 {lab=s_cpm}
N 1240 0 1240 50 {lab=s_cpm}
N 1240 50 1300 50 {lab=s_cpm}
C {lab_wire.sym} 1270 50 0 0 {name=l39 lab=s_cpm}
N 1300 30 1300 50 {lab=s_cpm}
N 1300 50 1300 70 {lab=s_cpm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=MA11 L=0.5 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1300 100 1320 100 {lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l40 lab=vdd}
N 1260 100 1240 100 {lab=vcpm}
N 1240 100 1240 150 {lab=vcpm}
N 1240 150 1300 150 {lab=vcpm}
N 1300 130 1300 150 {lab=vcpm}
N 1300 150 1300 200 {lab=vcpm}
N 1300 200 1300 270 {lab=vcpm}
N 1300 200 1340 200 {lab=vcpm}
C {lab_pin.sym} 1340 200 0 1 {name=l41 lab=vcpm}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MA12 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 300 1240 300 {lab=ibias}
C {lab_pin.sym} 1240 300 0 0 {name=l42 lab=ibias}
N 1300 300 1320 300 {lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l43 lab=vss}
N 1300 330 1300 360 {lab=vss}
T {1.5/0.5 lvt diode (MA10) that sets
the mirror drains, under two mirror
cascode units as a diode (MA11),
2 uA from MA12 (L 5 um)} 1220 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MA13 L=5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1500 -60 1500 -30 {lab=vdd}
N 1500 0 1520 0 {lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
N 1460 0 1440 0 {lab=vbp}
C {lab_pin.sym} 1440 0 0 0 {name=l45 lab=vbp}
N 1500 30 1500 200 {lab=vcmn}
N 1500 200 1500 250 {lab=vcmn}
N 1500 250 1500 270 {lab=vcmn}
N 1500 200 1540 200 {lab=vcmn}
C {lab_pin.sym} 1540 200 0 1 {name=l46 lab=vcmn}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MA14 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 300 1440 300 {lab=vcmn}
N 1440 300 1440 250 {lab=vcmn}
N 1440 250 1500 250 {lab=vcmn}
N 1500 300 1520 300 {lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l47 lab=vss}
N 1500 330 1500 360 {lab=vss}
T {2 uA (L 5 um) into one
NMOS control unit as a diode} 1420 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MA15 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1700 -60 1700 -30 {lab=vdd}
N 1700 0 1720 0 {lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l48 lab=vdd}
N 1660 0 1640 0 {lab=vcmp}
N 1640 0 1640 50 {lab=vcmp}
N 1640 50 1700 50 {lab=vcmp}
N 1700 30 1700 50 {lab=vcmp}
N 1700 50 1700 200 {lab=vcmp}
N 1700 200 1700 270 {lab=vcmp}
N 1700 200 1740 200 {lab=vcmp}
C {lab_pin.sym} 1740 200 0 1 {name=l49 lab=vcmp}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MA16 L=5 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 300 1640 300 {lab=ibias}
C {lab_pin.sym} 1640 300 0 0 {name=l50 lab=ibias}
N 1700 300 1720 300 {lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l51 lab=vss}
N 1700 330 1700 360 {lab=vss}
T {one PMOS control unit
as a diode on 2 uA
(MA16, L 5 um)} 1620 400 0 0 0.2 0.2 {}
