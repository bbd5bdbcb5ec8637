v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_conveyor_half.sch   one side of the current conveyor} -900 -400 0 0 0.4 0.4 {}
T {Ports} -900 -300 0 0 0.4 0.4 {}
C {iopin.sym} -850 -240 0 0 {name=p1 lab=in}
C {iopin.sym} -850 -210 0 0 {name=p2 lab=x}
C {iopin.sym} -850 -180 0 0 {name=p3 lab=ta}
C {iopin.sym} -850 -150 0 0 {name=p4 lab=zo}
C {ipin.sym} -850 -120 0 0 {name=p5 lab=gnr}
C {ipin.sym} -850 -90 0 0 {name=p6 lab=gpr}
C {iopin.sym} -850 -300 0 0 {name=p30 lab=gn}
C {iopin.sym} -850 -270 0 0 {name=p31 lab=gp}
T {gn and gp are brought out so that a noise testbench can give the floating gates their DC level.} -900 -350 0 0 0.2 0.2 {}
C {ipin.sym} -850 -60 0 0 {name=p7 lab=t0_g}
C {ipin.sym} -850 -30 0 0 {name=p8 lab=t0_b}
C {ipin.sym} -850 0 0 0 {name=p9 lab=t1_g}
C {ipin.sym} -850 30 0 0 {name=p10 lab=t1_b}
C {ipin.sym} -850 60 0 0 {name=p11 lab=t2_g}
C {ipin.sym} -850 90 0 0 {name=p12 lab=t2_b}
C {ipin.sym} -850 120 0 0 {name=p13 lab=cin_g}
C {ipin.sym} -850 150 0 0 {name=p14 lab=cin_gb}
C {ipin.sym} -850 180 0 0 {name=p15 lab=ref_g}
C {ipin.sym} -850 210 0 0 {name=p16 lab=ref_gb}
C {ipin.sym} -850 240 0 0 {name=p17 lab=zrst_g}
C {ipin.sym} -850 270 0 0 {name=p18 lab=zrst_gb}
C {ipin.sym} -850 300 0 0 {name=p19 lab=ctln}
C {ipin.sym} -850 330 0 0 {name=p20 lab=ctlp}
C {iopin.sym} -850 360 0 0 {name=p21 lab=vcm}
C {ipin.sym} -850 390 0 0 {name=p22 lab=vbn}
C {ipin.sym} -850 420 0 0 {name=p23 lab=vbp}
C {ipin.sym} -850 450 0 0 {name=p24 lab=vrgn}
C {ipin.sym} -850 480 0 0 {name=p25 lab=vrgp}
C {ipin.sym} -850 510 0 0 {name=p26 lab=vcnm}
C {ipin.sym} -850 540 0 0 {name=p27 lab=vcpm}
C {iopin.sym} -850 570 0 0 {name=p28 lab=vdd}
C {iopin.sym} -850 600 0 0 {name=p29 lab=vss}

T {Input branch} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.4 W=0.42 nf=1 mult=11 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {11 units; 25 + trim units on the output set the ratio} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
N 20 0 20 -30 {}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gm}
N 20 30 20 70 {lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1C L=0.35 W=2.64 nf=1 mult=1 ad=0.766 pd=5.86 as=0.766 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {11/25 of MPC, so d1 matches sp} 60 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=vcpm}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
N 20 130 20 150 {lab=a}
N 20 150 20 170 {lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN L=0.25 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {own deep n-well, body on x; about 190 uS at 9 uA} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gn}
N 20 200 20 230 {}
N 20 230 20 250 {lab=x}
N 20 250 20 270 {lab=x}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP L=0.35 W=10 nf=1 mult=2 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {own n-well, body on x; about 120 uS} 60 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=gp}
N 20 300 20 270 {}
N 20 330 20 350 {lab=b}
N 20 350 20 370 {lab=b}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2C L=0.15 W=0.88 nf=1 mult=1 ad=0.255 pd=2.34 as=0.255 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {11/25 of MNC} 60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vcnm}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=vss}
N 20 430 20 470 {lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M2 L=0.4 W=0.42 nf=1 mult=11 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {11 units} 60 490 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 500 0 0 {name=l12 lab=gmn}
N 20 500 20 530 {}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=CA model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {sets the mirror loop crossover} 320 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 120 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 180 0 0 {name=l15 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=CB model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l16 lab=b}
C {lab_pin.sym} 300 480 0 0 {name=l17 lab=vss}

T {Input switch} -500 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 250 0 0 {name=MSWN L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {own p-well on x for gate drive at 1.7 V} -300 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 220 0 1 {name=l18 lab=in}
C {lab_pin.sym} -280 280 0 1 {name=l19 lab=x}
C {lab_pin.sym} -280 250 0 1 {name=l20 lab=x}
C {lab_pin.sym} -320 250 0 0 {name=l21 lab=cin_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 250 0 0 {name=MSWP L=0.35 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 220 0 1 {name=l22 lab=in}
C {lab_pin.sym} -480 280 0 1 {name=l23 lab=x}
C {lab_pin.sym} -480 250 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -520 250 0 0 {name=l25 lab=cin_gb}
C {capa.sym} -650 250 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} -700 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -650 220 0 0 {name=l26 lab=x}
C {lab_pin.sym} -650 280 0 0 {name=l27 lab=vss}

T {Output stack and trim units} 500 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPO L=0.4 W=0.42 nf=1 mult=25 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fixed part, 25 units} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=vdd}
N 620 0 620 -30 {}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=gm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPT0 L=0.4 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=g0p}
N 720 0 720 -30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPT1 L=0.4 W=0.42 nf=1 mult=2 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=g1p}
N 820 0 820 -30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPT2 L=0.4 W=0.42 nf=1 mult=4 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {trim legs of 1, 2 and 4 units, each 3.5 % of the gain} 700 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=g2p}
N 920 0 920 -30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPM L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {common-mode control, about 2.7 uA} 1040 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=ctlp}
N 1020 0 1020 -30 {}
N 620 -30 720 -30 {}
N 720 -30 820 -30 {}
N 820 -30 920 -30 {}
N 920 -30 1020 -30 {}
N 620 30 720 30 {lab=sp}
N 720 30 820 30 {lab=sp}
N 820 30 920 30 {lab=sp}
N 920 30 1020 30 {lab=sp}
N 620 30 620 70 {lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MPC L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-voltage cascode, sp sits Vdsat-tracked below vdd} 640 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=vcpm}
C {lab_pin.sym} 620 100 0 1 {name=l35 lab=vdd}
N 620 130 620 150 {lab=zo}
N 620 150 620 170 {lab=zo}
C {lab_pin.sym} 620 150 0 1 {name=l36 lab=zo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=vcnm}
C {lab_pin.sym} 620 200 0 1 {name=l38 lab=vss}
N 620 230 620 270 {lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MNO L=0.4 W=0.42 nf=1 mult=25 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=gmn}
N 620 300 620 330 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MNT0 L=0.4 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l40 lab=g0n}
N 720 300 720 330 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MNT1 L=0.4 W=0.42 nf=1 mult=2 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=g1n}
N 820 300 820 330 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MNT2 L=0.4 W=0.42 nf=1 mult=4 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=g2n}
N 920 300 920 330 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNM L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {common-mode control, about 2.1 uA} 1040 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 300 0 0 {name=l43 lab=ctln}
N 1020 300 1020 330 {}
N 620 270 720 270 {lab=sn}
N 720 270 820 270 {lab=sn}
N 820 270 920 270 {lab=sn}
N 920 270 1020 270 {lab=sn}
N 620 330 720 330 {}
N 720 330 820 330 {}
N 820 330 920 330 {}
N 920 330 1020 330 {}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=vss}

T {Output reset} 1200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MZN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=zo}
C {lab_pin.sym} 1220 230 0 1 {name=l46 lab=vcm}
C {lab_pin.sym} 1220 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=zrst_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MZP L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l49 lab=zo}
C {lab_pin.sym} 1420 230 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} 1420 200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l52 lab=zrst_gb}
C {capa.sym} 1600 200 0 0 {name=CW1 m=1 value=8f footprint=1206 device="wire estimate"}
T {wire estimate} 1620 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 170 0 0 {name=l53 lab=zo}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=vss}

T {Trim gate switches} 1800 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPS0 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l55 lab=gm}
C {lab_pin.sym} 1820 30 0 1 {name=l56 lab=g0p}
C {lab_pin.sym} 1820 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=t0_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 0 0 0 {name=MPU0 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {an idle leg's gate is held at vdd} 1900 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 -30 0 1 {name=l59 lab=vdd}
N 1970 0 1970 -30 {}
C {lab_pin.sym} 1970 30 0 1 {name=l60 lab=g0p}
C {lab_pin.sym} 1930 0 0 0 {name=l61 lab=t0_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPS1 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l62 lab=gm}
C {lab_pin.sym} 2120 30 0 1 {name=l63 lab=g1p}
C {lab_pin.sym} 2120 0 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l65 lab=t1_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 0 0 0 {name=MPU1 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l66 lab=vdd}
N 2270 0 2270 -30 {}
C {lab_pin.sym} 2270 30 0 1 {name=l67 lab=g1p}
C {lab_pin.sym} 2230 0 0 0 {name=l68 lab=t1_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPS2 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l69 lab=gm}
C {lab_pin.sym} 2420 30 0 1 {name=l70 lab=g2p}
C {lab_pin.sym} 2420 0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l72 lab=t2_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 0 0 0 {name=MPU2 L=0.35 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 1 {name=l73 lab=vdd}
N 2570 0 2570 -30 {}
C {lab_pin.sym} 2570 30 0 1 {name=l74 lab=g2p}
C {lab_pin.sym} 2530 0 0 0 {name=l75 lab=t2_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l76 lab=gmn}
C {lab_pin.sym} 1820 330 0 1 {name=l77 lab=g0n}
C {lab_pin.sym} 1820 300 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l79 lab=t0_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 300 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 270 0 1 {name=l80 lab=g0n}
N 1970 300 1970 330 {}
C {lab_pin.sym} 1970 330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1930 300 0 0 {name=l82 lab=t0_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l83 lab=gmn}
C {lab_pin.sym} 2120 330 0 1 {name=l84 lab=g1n}
C {lab_pin.sym} 2120 300 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l86 lab=t1_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 300 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 270 0 1 {name=l87 lab=g1n}
N 2270 300 2270 330 {}
C {lab_pin.sym} 2270 330 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2230 300 0 0 {name=l89 lab=t1_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l90 lab=gmn}
C {lab_pin.sym} 2420 330 0 1 {name=l91 lab=g2n}
C {lab_pin.sym} 2420 300 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l93 lab=t2_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 300 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 270 0 1 {name=l94 lab=g2n}
N 2570 300 2570 330 {}
C {lab_pin.sym} 2570 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2530 300 0 0 {name=l96 lab=t2_b}

T {Regulating amplifier, PMOS mirror} -100 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MQE L=0.4 W=0.42 nf=1 mult=16 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dummy load, keeps the pair's drains equal} -160 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
N 20 800 20 770 {}
N -20 800 -20 830 {}
N -20 830 20 830 {lab=qa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 1 {name=MQD L=0.4 W=0.42 nf=1 mult=16 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16 mirror units: gm driven from about 130 uS} 330 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 770 0 0 {name=l98 lab=vdd}
N 280 800 280 770 {}
N 320 800 320 830 {}
N 320 830 280 830 {lab=gm}
C {lab_pin.sym} 320 830 0 1 {name=l99 lab=gm}
N 20 830 20 870 {lab=qa}
N 280 830 280 870 {lab=gm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MQA L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l100 lab=a}
C {lab_pin.sym} 20 900 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 1 {name=MQR L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 900 0 1 {name=l102 lab=vrgp}
C {lab_pin.sym} 280 900 0 0 {name=l103 lab=vss}
N 20 930 20 970 {lab=tq}
N 280 930 280 970 {lab=tq}
N 20 970 150 970 {lab=tq}
N 150 970 280 970 {lab=tq}
C {sky130_fd_pr/nfet_01v8.sym} 130 1000 0 0 {name=MQT L=2 W=0.84 nf=1 mult=8 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 uA} 190 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 110 1000 0 0 {name=l104 lab=vbn}
N 150 1000 150 1030 {}
C {lab_pin.sym} 150 1030 0 1 {name=l105 lab=vss}

T {Regulating amplifier, NMOS mirror} 500 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 730 800 0 0 {name=MQBT L=2 W=2.3 nf=1 mult=8 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {40 uA} 790 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 770 0 1 {name=l106 lab=vdd}
N 750 800 750 770 {}
C {lab_pin.sym} 710 800 0 0 {name=l107 lab=vbp}
N 750 830 750 870 {lab=tqb}
N 620 870 750 870 {lab=tqb}
N 750 870 880 870 {lab=tqb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MQB L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l108 lab=b}
C {lab_pin.sym} 620 900 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 1 {name=MQBR L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 900 0 1 {name=l110 lab=vrgn}
C {lab_pin.sym} 880 900 0 0 {name=l111 lab=vdd}
N 620 930 620 970 {lab=qb}
N 880 930 880 970 {lab=gmn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MQBE L=0.4 W=0.42 nf=1 mult=16 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 580 1000 580 970 {}
N 580 970 620 970 {lab=qb}
N 620 1000 620 1030 {}
C {lab_pin.sym} 620 1030 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 1 {name=MQBD L=0.4 W=0.42 nf=1 mult=16 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {16 mirror units} 930 1010 0 0 0.2 0.2 {}
N 920 1000 920 970 {}
N 920 970 880 970 {lab=gmn}
C {lab_pin.sym} 920 970 0 1 {name=l113 lab=gmn}
N 880 1000 880 1030 {}
C {lab_pin.sym} 880 1030 0 0 {name=l114 lab=vss}

T {Auxiliary amplifier, one side of a shared pair} 1100 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MALX L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 120 uS: gain 3.4, pole above 250 MHz} 1000 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l115 lab=vdd}
N 1220 800 1220 770 {}
N 1180 800 1180 830 {}
N 1180 830 1220 830 {lab=ao}
C {lab_pin.sym} 1180 830 0 0 {name=l116 lab=ao}
N 1220 830 1220 870 {lab=ao}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MAX L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion, 410 uS} 1000 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 900 0 0 {name=l118 lab=x}
C {lab_pin.sym} 1220 900 0 1 {name=l119 lab=vss}
N 1220 930 1220 970 {lab=ta}
N 1220 970 1350 970 {lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} 1330 1000 0 0 {name=MAT L=2 W=0.84 nf=1 mult=4 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA, half of the tail that both sides share} 1390 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1310 1000 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1350 970 0 1 {name=l120 lab=ta}
T {The other side's MAX shares node ta, so each side gets the full gain on the residue and none on the} 1000 1080 0 0 0.2 0.2 {}
T {common mode, and the tail's noise stays common mode.} 1000 1105 0 0 0.2 0.2 {}
N 1350 1000 1350 1030 {}
C {lab_pin.sym} 1350 1030 0 1 {name=l123 lab=vss}

T {Level shift and refresh} 1800 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 850 0 0 {name=CLN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: loses 5 % of the aux swing to the gates} 1700 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 820 0 0 {name=l124 lab=gn}
C {lab_pin.sym} 1800 880 0 0 {name=l125 lab=ao}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 850 0 0 {name=CLP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 820 0 0 {name=l126 lab=gp}
C {lab_pin.sym} 1900 880 0 0 {name=l127 lab=ao}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 850 0 0 {name=MRFN L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica gates, P0 to P8} 2000 910 0 0 0.2 0.2 {}
C {lab_pin.sym} 2070 820 0 1 {name=l128 lab=gnr}
C {lab_pin.sym} 2070 880 0 1 {name=l129 lab=gn}
C {lab_pin.sym} 2070 850 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2030 850 0 0 {name=l131 lab=ref_gb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 850 0 0 {name=MRFP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 820 0 1 {name=l132 lab=gp}
C {lab_pin.sym} 2270 880 0 1 {name=l133 lab=gpr}
C {lab_pin.sym} 2270 850 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2230 850 0 0 {name=l135 lab=ref_g}
