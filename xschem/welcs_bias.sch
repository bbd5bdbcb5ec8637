v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_bias.sch   bias generator of the charge amplifier} -700 -400 0 0 0.4 0.4 {}
T {Ports} -700 -300 0 0 0.4 0.4 {}
C {iopin.sym} -650 -240 0 0 {name=p1 lab=ibias}
C {iopin.sym} -650 -210 0 0 {name=p2 lab=vcm}
C {opin.sym} -650 -180 0 0 {name=p3 lab=vbn}
C {opin.sym} -650 -150 0 0 {name=p4 lab=vbp}
C {opin.sym} -650 -120 0 0 {name=p5 lab=vrgn}
C {opin.sym} -650 -90 0 0 {name=p6 lab=vrgp}
C {opin.sym} -650 -60 0 0 {name=p7 lab=vcnm}
C {opin.sym} -650 -30 0 0 {name=p8 lab=vcpm}
C {opin.sym} -650 0 0 0 {name=p9 lab=vcmn}
C {opin.sym} -650 30 0 0 {name=p10 lab=vcmp}
C {iopin.sym} -650 60 0 0 {name=p11 lab=vdd}
C {iopin.sym} -650 90 0 0 {name=p12 lab=vss}
T {vcm is kept on the port list for the channel's wiring; nothing here uses it.} -700 140 0 0 0.2 0.2 {}

T {Current references, 5 uA a unit} -100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB0 L=2 W=0.84 nf=1 mult=2 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes the 10 uA bench current} -60 160 0 0 0.2 0.2 {}
N 20 70 20 50 {lab=ibias}
N -20 100 -20 50 {lab=ibias}
N -20 50 20 50 {lab=ibias}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=ibias}
N 20 100 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB2 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
N 220 0 220 -30 {}
N 180 0 180 30 {}
N 180 30 220 30 {lab=vbp}
N 220 30 220 70 {lab=vbp}
C {lab_pin.sym} 180 30 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB1 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=ibias}
N 220 100 220 130 {}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB3 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
N 420 0 420 -30 {}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vbp}
N 420 30 420 70 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MB4 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 100 380 70 {}
N 380 70 420 70 {lab=vbn}
C {lab_pin.sym} 380 70 0 0 {name=l9 lab=vbn}
N 420 100 420 130 {}
C {lab_pin.sym} 420 130 0 1 {name=l10 lab=vss}

T {Output cascode gates} 600 -300 0 0 0.4 0.4 {}
T {Small W/L diodes at 5 uA put the mirror outputs about 0.3 V from their rails; the Vdsat of the cascodes tracks.} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MCP1 L=0.5 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=vdd}
N 720 0 720 -30 {}
N 680 0 680 30 {}
N 680 30 720 30 {lab=vcpm}
N 720 30 720 70 {lab=vcpm}
C {lab_pin.sym} 680 30 0 0 {name=l12 lab=vcpm}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MCP2 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l13 lab=vbn}
N 720 100 720 130 {}
C {lab_pin.sym} 720 130 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCN2 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
N 920 0 920 -30 {}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=vbp}
N 920 30 920 70 {lab=vcnm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MCN1 L=1.5 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 100 880 70 {}
N 880 70 920 70 {lab=vcnm}
C {lab_pin.sym} 880 70 0 0 {name=l17 lab=vcnm}
N 920 100 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l18 lab=vss}

T {Mirror input levels} 1100 -300 0 0 0.4 0.4 {}
T {Three equal lvt diodes, each in its own well, split the supply into thirds (0.6 and 1.2 V at 1.8 V).} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MD1 L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {wide, so that a nanoampere flows at ss_cold} 1260 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l19 lab=vdd}
N 1220 -100 1220 -130 {}
N 1180 -100 1180 -70 {}
N 1180 -70 1220 -70 {lab=vrgp}
N 1220 -70 1220 -30 {lab=vrgp}
C {lab_pin.sym} 1180 -70 0 0 {name=l20 lab=vrgp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD2 L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 0 1220 -30 {}
N 1180 0 1180 30 {}
N 1180 30 1220 30 {lab=vrgn}
N 1220 30 1220 70 {lab=vrgn}
C {lab_pin.sym} 1180 30 0 0 {name=l21 lab=vrgn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MD3 L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 100 1220 70 {}
N 1180 100 1180 130 {}
N 1180 130 1220 130 {lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l22 lab=vss}

T {CMFB levels} 1500 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MCM2 L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
N 1620 0 1620 -30 {}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=vbp}
N 1620 30 1620 70 {lab=vcmn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MCM1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twice MNM: 2.5 uA in each NMOS control device} 1660 90 0 0 0.2 0.2 {}
N 1580 100 1580 70 {}
N 1580 70 1620 70 {lab=vcmn}
C {lab_pin.sym} 1580 70 0 0 {name=l25 lab=vcmn}
N 1620 100 1620 130 {}
C {lab_pin.sym} 1620 130 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=MCM3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twice MPM} 1960 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 1 {name=l27 lab=vdd}
N 1920 0 1920 -30 {}
N 1880 0 1880 30 {}
N 1880 30 1920 30 {lab=vcmp}
N 1920 30 1920 70 {lab=vcmp}
C {lab_pin.sym} 1880 30 0 0 {name=l28 lab=vcmp}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MCM4 L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l29 lab=vbn}
N 1920 100 1920 130 {}
C {lab_pin.sym} 1920 130 0 1 {name=l30 lab=vss}
