v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_conveyor.sch   current conveyor with drivers and replica} -900 -500 0 0 0.4 0.4 {}
T {Ports} -900 -400 0 0 0.4 0.4 {}
C {iopin.sym} -850 -340 0 0 {name=p1 lab=np}
C {iopin.sym} -850 -310 0 0 {name=p2 lab=nn}
C {iopin.sym} -850 -280 0 0 {name=p3 lab=zp}
C {iopin.sym} -850 -250 0 0 {name=p4 lab=zn}
C {iopin.sym} -850 -220 0 0 {name=p5 lab=vcm}
C {ipin.sym} -850 -190 0 0 {name=p6 lab=trim0}
C {ipin.sym} -850 -160 0 0 {name=p7 lab=trim1}
C {ipin.sym} -850 -130 0 0 {name=p8 lab=trim2}
C {ipin.sym} -850 -100 0 0 {name=p9 lab=cin}
C {ipin.sym} -850 -70 0 0 {name=p10 lab=zrst}
C {ipin.sym} -850 -40 0 0 {name=p11 lab=park}
C {ipin.sym} -850 -10 0 0 {name=p12 lab=ctln}
C {ipin.sym} -850 20 0 0 {name=p13 lab=ctlp}
C {ipin.sym} -850 50 0 0 {name=p14 lab=vbn}
C {ipin.sym} -850 80 0 0 {name=p15 lab=vbp}
C {ipin.sym} -850 110 0 0 {name=p16 lab=vrgn}
C {ipin.sym} -850 140 0 0 {name=p17 lab=vrgp}
C {ipin.sym} -850 170 0 0 {name=p18 lab=vcnm}
C {ipin.sym} -850 200 0 0 {name=p19 lab=vcpm}
C {iopin.sym} -850 230 0 0 {name=p20 lab=vdd}
C {iopin.sym} -850 260 0 0 {name=p21 lab=vss}

T {Input switch and refresh, break before make} -100 -400 0 0 0.4 0.4 {}
T {Two extra stages delay cin behind the residue writes at the P11 rise.} -100 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MDA1P L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
N 20 -200 20 -230 {}
N 20 -170 20 -150 {lab=cin_d1}
N 20 -150 20 -130 {lab=cin_d1}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=cin_d1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MDA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
N 20 -100 20 -70 {}
N -20 -200 -20 -150 {lab=cin}
N -20 -150 -20 -100 {lab=cin}
C {lab_pin.sym} -20 -150 0 0 {name=l4 lab=cin}

C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MDA2P L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=vdd}
N 220 -200 220 -230 {}
N 220 -170 220 -150 {lab=cin_d}
N 220 -150 220 -130 {lab=cin_d}
C {lab_pin.sym} 220 -150 0 1 {name=l6 lab=cin_d}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MDA2N L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=vss}
N 220 -100 220 -70 {}
N 180 -200 180 -150 {lab=cin_d1}
N 180 -150 180 -100 {lab=cin_d1}
C {lab_pin.sym} 180 -150 0 0 {name=l8 lab=cin_d1}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MDIP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=vdd}
N 420 -200 420 -230 {}
N 420 -170 420 -150 {lab=cinb}
N 420 -150 420 -130 {lab=cinb}
C {lab_pin.sym} 420 -150 0 1 {name=l10 lab=cinb}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MDIN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=vss}
N 420 -100 420 -70 {}
N 380 -200 380 -150 {lab=cin_d}
N 380 -150 380 -100 {lab=cin_d}
C {lab_pin.sym} 380 -150 0 0 {name=l12 lab=cin_d}

T {cin_n = nor(cinb, park, ref_g)} 560 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MC3PA L=0.15 W=1.68 nf=1 mult=1 ad=0.487 pd=3.94 as=0.487 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l15 lab=cinb}
N 620 -170 620 -130 {lab=mc31}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MC3PB L=0.15 W=1.68 nf=1 mult=1 ad=0.487 pd=3.94 as=0.487 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=park}
N 620 -70 620 -30 {lab=mc32}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MC3PC L=0.15 W=1.68 nf=1 mult=1 ad=0.487 pd=3.94 as=0.487 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=ref_g}
N 620 30 620 70 {lab=cin_n}
N 620 70 720 70 {lab=cin_n}
N 720 70 820 70 {lab=cin_n}
C {lab_pin.sym} 820 70 0 1 {name=l20 lab=cin_n}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MC3NA L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=cinb}
N 620 100 620 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MC3NB L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=park}
N 720 100 720 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MC3NC L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=ref_g}
N 820 100 820 130 {}
N 620 130 720 130 {}
N 720 130 820 130 {}
C {lab_pin.sym} 620 130 0 0 {name=l24 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MCBP L=0.15 W=1.68 nf=1 mult=1 ad=0.487 pd=3.94 as=0.487 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=vdd}
N 1020 -200 1020 -230 {}
N 1020 -170 1020 -150 {lab=cin_gb}
N 1020 -150 1020 -130 {lab=cin_gb}
C {lab_pin.sym} 1020 -150 0 1 {name=l26 lab=cin_gb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MCBN L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l27 lab=vss}
N 1020 -100 1020 -70 {}
N 980 -200 980 -150 {lab=cin_n}
N 980 -150 980 -100 {lab=cin_n}
C {lab_pin.sym} 980 -150 0 0 {name=l28 lab=cin_n}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MCGP L=0.15 W=1.68 nf=1 mult=1 ad=0.487 pd=3.94 as=0.487 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives two input switches} 1160 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=vdd}
N 1220 -200 1220 -230 {}
N 1220 -170 1220 -150 {lab=cin_g}
N 1220 -150 1220 -130 {lab=cin_g}
C {lab_pin.sym} 1220 -150 0 1 {name=l30 lab=cin_g}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MCGN L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 lab=vss}
N 1220 -100 1220 -70 {}
N 1180 -200 1180 -150 {lab=cin_gb}
N 1180 -150 1180 -100 {lab=cin_gb}
C {lab_pin.sym} 1180 -150 0 0 {name=l32 lab=cin_gb}

T {ref_n = nor(cin, cin_g)} 1360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MR2PA L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l35 lab=cin}
N 1420 -170 1420 -130 {lab=mr21}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MR2PB L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l37 lab=cin_g}
N 1420 -70 1420 -30 {lab=ref_n}
N 1420 -30 1520 -30 {lab=ref_n}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=ref_n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MR2NA L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=cin}
N 1420 0 1420 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MR2NB L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=cin_g}
N 1520 0 1520 30 {}
N 1420 30 1520 30 {}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MRBP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l42 lab=vdd}
N 1720 -200 1720 -230 {}
N 1720 -170 1720 -150 {lab=ref_gb}
N 1720 -150 1720 -130 {lab=ref_gb}
C {lab_pin.sym} 1720 -150 0 1 {name=l43 lab=ref_gb}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MRBN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l44 lab=vss}
N 1720 -100 1720 -70 {}
N 1680 -200 1680 -150 {lab=ref_n}
N 1680 -150 1680 -100 {lab=ref_n}
C {lab_pin.sym} 1680 -150 0 0 {name=l45 lab=ref_n}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MRGP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l46 lab=vdd}
N 1920 -200 1920 -230 {}
N 1920 -170 1920 -150 {lab=ref_g}
N 1920 -150 1920 -130 {lab=ref_g}
C {lab_pin.sym} 1920 -150 0 1 {name=l47 lab=ref_g}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MRGN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 1 {name=l48 lab=vss}
N 1920 -100 1920 -70 {}
N 1880 -200 1880 -150 {lab=ref_gb}
N 1880 -150 1880 -100 {lab=ref_gb}
C {lab_pin.sym} 1880 -150 0 0 {name=l49 lab=ref_gb}

T {Output reset, held while parked} -100 300 0 0 0.4 0.4 {}
T {zrst_n = nor(zrst, park)} -100 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MZ2PA L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=zrst}
N 20 430 20 470 {lab=mz21}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MZ2PB L=0.15 W=1.26 nf=1 mult=1 ad=0.365 pd=3.1 as=0.365 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=park}
N 20 530 20 570 {lab=zrst_n}
N 20 570 120 570 {lab=zrst_n}
C {lab_pin.sym} 120 570 0 1 {name=l55 lab=zrst_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MZ2NA L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=zrst}
N 20 600 20 630 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MZ2NB L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l57 lab=park}
N 120 600 120 630 {}
N 20 630 120 630 {}
C {lab_pin.sym} 20 630 0 0 {name=l58 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MZGP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l59 lab=vdd}
N 320 400 320 370 {}
N 320 430 320 450 {lab=zrst_g}
N 320 450 320 470 {lab=zrst_g}
C {lab_pin.sym} 320 450 0 1 {name=l60 lab=zrst_g}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MZGN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l61 lab=vss}
N 320 500 320 530 {}
N 280 400 280 450 {lab=zrst_n}
N 280 450 280 500 {lab=zrst_n}
C {lab_pin.sym} 280 450 0 0 {name=l62 lab=zrst_n}

C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MZBP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l63 lab=vdd}
N 520 400 520 370 {}
N 520 430 520 450 {lab=zrst_gb}
N 520 450 520 470 {lab=zrst_gb}
C {lab_pin.sym} 520 450 0 1 {name=l64 lab=zrst_gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MZBN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l65 lab=vss}
N 520 500 520 530 {}
N 480 400 480 450 {lab=zrst_g}
N 480 450 480 500 {lab=zrst_g}
C {lab_pin.sym} 480 450 0 0 {name=l66 lab=zrst_g}

T {Trim pin buffers} 800 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MT0BP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l67 lab=vdd}
N 820 400 820 370 {}
N 820 430 820 450 {lab=t0_b}
N 820 450 820 470 {lab=t0_b}
C {lab_pin.sym} 820 450 0 1 {name=l68 lab=t0_b}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MT0BN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l69 lab=vss}
N 820 500 820 530 {}
N 780 400 780 450 {lab=trim0}
N 780 450 780 500 {lab=trim0}
C {lab_pin.sym} 780 450 0 0 {name=l70 lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MT0GP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l71 lab=vdd}
N 1020 400 1020 370 {}
N 1020 430 1020 450 {lab=t0_g}
N 1020 450 1020 470 {lab=t0_g}
C {lab_pin.sym} 1020 450 0 1 {name=l72 lab=t0_g}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MT0GN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l73 lab=vss}
N 1020 500 1020 530 {}
N 980 400 980 450 {lab=t0_b}
N 980 450 980 500 {lab=t0_b}
C {lab_pin.sym} 980 450 0 0 {name=l74 lab=t0_b}

C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MT1BP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l75 lab=vdd}
N 1220 400 1220 370 {}
N 1220 430 1220 450 {lab=t1_b}
N 1220 450 1220 470 {lab=t1_b}
C {lab_pin.sym} 1220 450 0 1 {name=l76 lab=t1_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MT1BN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l77 lab=vss}
N 1220 500 1220 530 {}
N 1180 400 1180 450 {lab=trim1}
N 1180 450 1180 500 {lab=trim1}
C {lab_pin.sym} 1180 450 0 0 {name=l78 lab=trim1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MT1GP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l79 lab=vdd}
N 1420 400 1420 370 {}
N 1420 430 1420 450 {lab=t1_g}
N 1420 450 1420 470 {lab=t1_g}
C {lab_pin.sym} 1420 450 0 1 {name=l80 lab=t1_g}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MT1GN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l81 lab=vss}
N 1420 500 1420 530 {}
N 1380 400 1380 450 {lab=t1_b}
N 1380 450 1380 500 {lab=t1_b}
C {lab_pin.sym} 1380 450 0 0 {name=l82 lab=t1_b}

C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MT2BP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l83 lab=vdd}
N 1620 400 1620 370 {}
N 1620 430 1620 450 {lab=t2_b}
N 1620 450 1620 470 {lab=t2_b}
C {lab_pin.sym} 1620 450 0 1 {name=l84 lab=t2_b}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MT2BN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l85 lab=vss}
N 1620 500 1620 530 {}
N 1580 400 1580 450 {lab=trim2}
N 1580 450 1580 500 {lab=trim2}
C {lab_pin.sym} 1580 450 0 0 {name=l86 lab=trim2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MT2GP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l87 lab=vdd}
N 1820 400 1820 370 {}
N 1820 430 1820 450 {lab=t2_g}
N 1820 450 1820 470 {lab=t2_g}
C {lab_pin.sym} 1820 450 0 1 {name=l88 lab=t2_g}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MT2GN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l89 lab=vss}
N 1820 500 1820 530 {}
N 1780 400 1780 450 {lab=t2_b}
N 1780 450 1780 500 {lab=t2_b}
C {lab_pin.sym} 1780 450 0 0 {name=l90 lab=t2_b}

T {Replica of one input unit, 5 uA} 2200 300 0 0 0.4 0.4 {}
T {Its gate-to-gate voltage, stored on the level-shift capacitors, sets the branch current (2 units, 9 uA).} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MRPS L=2 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l91 lab=vdd}
N 2320 400 2320 370 {}
C {lab_pin.sym} 2280 400 0 0 {name=l92 lab=vbp}
N 2320 430 2320 470 {lab=gnr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=MRN L=0.25 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2280 500 2280 470 {}
N 2280 470 2320 470 {lab=gnr}
C {lab_pin.sym} 2280 470 0 0 {name=l93 lab=gnr}
N 2320 500 2320 530 {}
N 2320 530 2320 550 {lab=vcm}
N 2320 550 2320 570 {lab=vcm}
C {lab_pin.sym} 2320 550 0 1 {name=l94 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 600 0 0 {name=MRP L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2320 600 2320 570 {}
N 2280 600 2280 630 {}
N 2280 630 2320 630 {lab=gpr}
C {lab_pin.sym} 2280 630 0 0 {name=l95 lab=gpr}
N 2320 630 2320 670 {lab=gpr}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MRNS L=2 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l96 lab=vbn}
N 2320 700 2320 730 {}
C {lab_pin.sym} 2320 730 0 1 {name=l97 lab=vss}

T {Two halves; each side writes the opposite output} -100 800 0 0 0.4 0.4 {}
C {welcs_conveyor_half.sym} 300 1200 0 0 {name=xhp}
C {lab_pin.sym} 150 920 0 0 {name=l98 lab=np}
C {lab_pin.sym} 150 940 0 0 {name=l99 lab=xp}
C {lab_pin.sym} 150 960 0 0 {name=l100 lab=ta}
C {lab_pin.sym} 150 1000 0 0 {name=l101 lab=gnr}
C {lab_pin.sym} 150 1020 0 0 {name=l102 lab=gpr}
C {lab_pin.sym} 150 980 0 0 {name=l156 lab=gnp}
C {lab_pin.sym} 150 1040 0 0 {name=l157 lab=gpp}
C {lab_pin.sym} 150 1060 0 0 {name=l103 lab=t0_g}
C {lab_pin.sym} 150 1080 0 0 {name=l104 lab=t0_b}
C {lab_pin.sym} 150 1100 0 0 {name=l105 lab=t1_g}
C {lab_pin.sym} 150 1120 0 0 {name=l106 lab=t1_b}
C {lab_pin.sym} 150 1140 0 0 {name=l107 lab=t2_g}
C {lab_pin.sym} 150 1160 0 0 {name=l108 lab=t2_b}
C {lab_pin.sym} 150 1200 0 0 {name=l109 lab=cin_g}
C {lab_pin.sym} 150 1220 0 0 {name=l110 lab=cin_gb}
C {lab_pin.sym} 150 1240 0 0 {name=l111 lab=ref_g}
C {lab_pin.sym} 150 1260 0 0 {name=l112 lab=ref_gb}
C {lab_pin.sym} 150 1280 0 0 {name=l113 lab=zrst_g}
C {lab_pin.sym} 150 1300 0 0 {name=l114 lab=zrst_gb}
C {lab_pin.sym} 150 1340 0 0 {name=l115 lab=ctln}
C {lab_pin.sym} 150 1360 0 0 {name=l116 lab=ctlp}
C {lab_pin.sym} 150 1380 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 450 920 0 1 {name=l118 lab=zn}
C {lab_pin.sym} 450 1060 0 1 {name=l119 lab=vbn}
C {lab_pin.sym} 450 1080 0 1 {name=l120 lab=vbp}
C {lab_pin.sym} 450 1100 0 1 {name=l121 lab=vrgn}
C {lab_pin.sym} 450 1120 0 1 {name=l122 lab=vrgp}
C {lab_pin.sym} 450 1140 0 1 {name=l123 lab=vcnm}
C {lab_pin.sym} 450 1160 0 1 {name=l124 lab=vcpm}
C {lab_pin.sym} 450 1440 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 450 1460 0 1 {name=l126 lab=vss}
C {welcs_conveyor_half.sym} 1100 1200 0 1 {name=xhn}
C {lab_pin.sym} 1250 920 0 1 {name=l127 lab=nn}
C {lab_pin.sym} 1250 940 0 1 {name=l128 lab=xn}
C {lab_pin.sym} 1250 960 0 1 {name=l129 lab=ta}
C {lab_pin.sym} 1250 1000 0 1 {name=l130 lab=gnr}
C {lab_pin.sym} 1250 1020 0 1 {name=l131 lab=gpr}
C {lab_pin.sym} 1250 980 0 1 {name=l158 lab=gnn}
C {lab_pin.sym} 1250 1040 0 1 {name=l159 lab=gpn}
C {lab_pin.sym} 1250 1060 0 1 {name=l132 lab=t0_g}
C {lab_pin.sym} 1250 1080 0 1 {name=l133 lab=t0_b}
C {lab_pin.sym} 1250 1100 0 1 {name=l134 lab=t1_g}
C {lab_pin.sym} 1250 1120 0 1 {name=l135 lab=t1_b}
C {lab_pin.sym} 1250 1140 0 1 {name=l136 lab=t2_g}
C {lab_pin.sym} 1250 1160 0 1 {name=l137 lab=t2_b}
C {lab_pin.sym} 1250 1200 0 1 {name=l138 lab=cin_g}
C {lab_pin.sym} 1250 1220 0 1 {name=l139 lab=cin_gb}
C {lab_pin.sym} 1250 1240 0 1 {name=l140 lab=ref_g}
C {lab_pin.sym} 1250 1260 0 1 {name=l141 lab=ref_gb}
C {lab_pin.sym} 1250 1280 0 1 {name=l142 lab=zrst_g}
C {lab_pin.sym} 1250 1300 0 1 {name=l143 lab=zrst_gb}
C {lab_pin.sym} 1250 1340 0 1 {name=l144 lab=ctln}
C {lab_pin.sym} 1250 1360 0 1 {name=l145 lab=ctlp}
C {lab_pin.sym} 1250 1380 0 1 {name=l146 lab=vcm}
C {lab_pin.sym} 950 920 0 0 {name=l147 lab=zp}
C {lab_pin.sym} 950 1060 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 950 1080 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 950 1100 0 0 {name=l150 lab=vrgn}
C {lab_pin.sym} 950 1120 0 0 {name=l151 lab=vrgp}
C {lab_pin.sym} 950 1140 0 0 {name=l152 lab=vcnm}
C {lab_pin.sym} 950 1160 0 0 {name=l153 lab=vcpm}
C {lab_pin.sym} 950 1440 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 950 1460 0 0 {name=l155 lab=vss}
