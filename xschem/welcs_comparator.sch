v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_comparator.sch   StrongARM comparator with gated clock
------------------------------------------------------------} -760 -720 0 0 0.4 0.4 {}
C {ipin.sym} -720 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -720 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -720 -480 0 0 {name=p3 lab=clk}
C {ipin.sym} -720 -440 0 0 {name=p4 lab=en}
C {opin.sym} -640 -560 0 0 {name=p5 lab=dp}
C {opin.sym} -640 -520 0 0 {name=p6 lab=dn}
C {opin.sym} -560 -560 0 0 {name=p9 lab=dh}
C {iopin.sym} -640 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -640 -440 0 0 {name=p8 lab=vss}

T {StrongARM core} -300 -440 0 0 0.5 0.5 {}
N -220 -330 -120 -330 {lab=vdd}
N -120 -330 0 -330 {lab=vdd}
N 0 -330 120 -330 {lab=vdd}
N 120 -330 220 -330 {lab=vdd}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -240 -300 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -220 -300 -200 -300 {lab=vdd}
C {lab_pin.sym} -200 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -260 -300 0 0 {name=l3 lab=clkg}
N -220 -270 -220 -250 {lab=op}
N -220 -250 -120 -250 {lab=op}
T {1 um: op back to vdd within the low half} -360 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 1 {name=M5 L=0.4 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -120 -300 -150 -300 {lab=vdd}
C {lab_pin.sym} -150 -300 0 0 {name=l4 lab=vdd}
T {2 x 5/0.4 PMOS latch: area for offset, and strong enough to stop the common-mode dip of op and on near 1.1 V} -170 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M6 L=0.4 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -300 150 -300 {lab=vdd}
C {lab_pin.sym} 150 -300 0 1 {name=l5 lab=vdd}
T {matched to M5} 60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 1 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -300 200 -300 {lab=vdd}
C {lab_pin.sym} 200 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 260 -300 0 1 {name=l7 lab=clkg}
N 220 -270 220 -250 {lab=on}
N 220 -250 120 -250 {lab=on}
T {matched to MR1} 250 -350 0 0 0.2 0.2 {}

N -120 -270 -120 -250 {lab=op}
N -120 -250 -120 -240 {lab=op}
N -120 -240 -120 -210 {lab=op}
N 120 -270 120 -250 {lab=on}
N 120 -250 120 -220 {lab=on}
N 120 -220 120 -210 {lab=on}
N -80 -300 -80 -220 {lab=on}
N -80 -220 -80 -180 {lab=on}
N 80 -300 80 -240 {lab=op}
N 80 -240 80 -180 {lab=op}
N -120 -240 80 -240 {lab=op}
N 120 -220 -80 -220 {lab=on}

C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 1 {name=M3 L=0.4 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -180 -150 -180 {lab=vss}
C {lab_pin.sym} -150 -180 0 0 {name=l8 lab=vss}
T {2 x 5/0.4: NMOS latch, area for offset} -190 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=M4 L=0.4 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -180 150 -180 {lab=vss}
C {lab_pin.sym} 150 -180 0 1 {name=l9 lab=vss}
T {matched to M3} 130 -160 0 0 0.2 0.2 {}

N -120 -150 -120 -110 {lab=xp}
N -120 -110 -120 -70 {lab=xp}
N 120 -150 120 -110 {lab=xn}
N 120 -110 120 -70 {lab=xn}

C {sky130_fd_pr/pfet_01v8.sym} -240 -140 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -170 0 1 {name=l10 lab=vdd}
N -220 -140 -200 -140 {lab=vdd}
C {lab_pin.sym} -200 -140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -260 -140 0 0 {name=l12 lab=clkg}
N -220 -110 -120 -110 {lab=xp}
T {2 um: clears xp, which the wide pair loads, so no decision is remembered} -420 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 240 -140 0 1 {name=MR4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l13 lab=vdd}
N 220 -140 200 -140 {lab=vdd}
C {lab_pin.sym} 200 -140 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 260 -140 0 1 {name=l15 lab=clkg}
N 220 -110 120 -110 {lab=xn}
T {matched to MR3} 250 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -140 -40 0 0 {name=M1 L=0.5 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -40 -100 -40 {lab=vss}
C {lab_pin.sym} -100 -40 0 1 {name=l16 lab=vss}
N -160 -40 -200 -40 {lab=inp}
C {lab_pin.sym} -200 -40 0 0 {name=l17 lab=inp}
T {4 x 10/0.5 input pair: its area sets the offset, 1.6 mV sigma at most} -470 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 140 -40 0 1 {name=M2 L=0.5 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -40 100 -40 {lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l18 lab=vss}
N 160 -40 200 -40 {lab=inn}
C {lab_pin.sym} 200 -40 0 1 {name=l19 lab=inn}
T {matched to M1} 170 -20 0 0 0.2 0.2 {}

N -120 -10 -120 10 {lab=tail}
N -120 10 0 10 {lab=tail}
N 0 10 120 10 {lab=tail}
N 120 -10 120 10 {lab=tail}
N 0 10 0 30 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=MT L=0.15 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 60 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 0 90 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -40 60 0 0 {name=l22 lab=clkg}
T {2 x 4 um tail: pair current for a 1.6 ns decision at ss_cold} 30 80 0 0 0.2 0.2 {}

C {lab_pin.sym} -120 -240 0 0 {name=l53 lab=op}
C {lab_pin.sym} 120 -220 0 1 {name=l54 lab=on}
C {lab_pin.sym} -120 -110 0 0 {name=l55 lab=xp}
C {lab_pin.sym} 120 -110 0 1 {name=l56 lab=xn}
C {lab_pin.sym} 0 10 3 0 {name=l57 lab=tail}
C {lab_pin.sym} -540 -210 0 0 {name=l58 lab=clkgb}
C {lab_pin.sym} -680 -120 0 0 {name=l59 lab=clkgs}

T {Clock gate} -760 -360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -260 0 0 {name=MP3a L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 -260 0 0 {name=MP3b L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -680 -290 -580 -290 {lab=vdd}
C {lab_pin.sym} -680 -290 0 0 {name=l23 lab=vdd}
N -680 -260 -660 -260 {lab=vdd}
C {lab_pin.sym} -660 -260 0 1 {name=l24 lab=vdd}
N -580 -260 -560 -260 {lab=vdd}
C {lab_pin.sym} -560 -260 0 1 {name=l25 lab=vdd}
N -680 -230 -680 -210 {lab=clkgb}
N -680 -210 -580 -210 {lab=clkgb}
N -580 -230 -580 -210 {lab=clkgb}
N -680 -210 -680 -190 {lab=clkgb}
C {sky130_fd_pr/nfet_01v8.sym} -700 -160 0 0 {name=MN3a L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 -160 -660 -160 {lab=vss}
C {lab_pin.sym} -660 -160 0 1 {name=l26 lab=vss}
N -680 -130 -680 -110 {lab=clkgs}
C {sky130_fd_pr/nfet_01v8.sym} -700 -80 0 0 {name=MN3b L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 -80 -660 -80 {lab=vss}
C {lab_pin.sym} -660 -80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -680 -50 0 1 {name=l28 lab=vss}
N -720 -260 -740 -260 {lab=clk}
N -740 -260 -740 -160 {lab=clk}
N -740 -160 -720 -160 {lab=clk}
C {lab_pin.sym} -740 -260 0 0 {name=l29 lab=clk}
C {lab_pin.sym} -620 -260 0 0 {name=l30 lab=en}
C {lab_pin.sym} -720 -80 0 0 {name=l52 lab=en}
T {NAND of clk and en, 2 um, stack 2 high} -760 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -500 -260 0 0 {name=MP4 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -290 0 1 {name=l31 lab=vdd}
N -480 -260 -460 -260 {lab=vdd}
C {lab_pin.sym} -460 -260 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -160 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 -160 -460 -160 {lab=vss}
C {lab_pin.sym} -460 -160 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -480 -130 0 1 {name=l34 lab=vss}
N -480 -230 -480 -210 {lab=clkg}
N -480 -210 -480 -190 {lab=clkg}
N -480 -210 -420 -210 {lab=clkg}
C {lab_pin.sym} -420 -210 0 1 {name=l35 lab=clkg}
N -520 -260 -540 -260 {lab=clkgb}
N -540 -260 -540 -210 {lab=clkgb}
N -540 -210 -540 -160 {lab=clkgb}
N -540 -160 -520 -160 {lab=clkgb}
N -540 -210 -580 -210 {lab=clkgb}
T {6/3 um: tail and four reset gates, about 25 fF, edge within 0.1 ns} -560 -110 0 0 0.2 0.2 {}

T {Output buffers} -760 120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 220 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 190 0 1 {name=l36 lab=vdd}
N -680 220 -660 220 {lab=vdd}
C {lab_pin.sym} -660 220 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 320 0 0 {name=MN5 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 320 -660 320 {lab=vss}
C {lab_pin.sym} -660 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -680 350 0 1 {name=l39 lab=vss}
N -720 220 -740 220 {lab=op}
N -740 220 -740 270 {lab=op}
N -740 270 -740 320 {lab=op}
N -740 320 -720 320 {lab=op}
C {lab_pin.sym} -740 270 0 0 {name=l40 lab=op}
N -680 250 -680 270 {lab=dp}
N -680 270 -680 290 {lab=dp}
N -680 270 -600 270 {lab=dp}
C {lab_pin.sym} -600 270 0 1 {name=l41 lab=dp}
T {0.84/3 um, threshold near 0.6 V: the losing output stays under 0.15 V while op and on dip together, so no CDAC latch sees both decisions} -760 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 220 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 190 0 1 {name=l42 lab=vdd}
N -380 220 -360 220 {lab=vdd}
C {lab_pin.sym} -360 220 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 320 0 0 {name=MN6 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 320 -360 320 {lab=vss}
C {lab_pin.sym} -360 320 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -380 350 0 1 {name=l45 lab=vss}
N -420 220 -440 220 {lab=on}
N -440 220 -440 270 {lab=on}
N -440 270 -440 320 {lab=on}
N -440 320 -420 320 {lab=on}
C {lab_pin.sym} -440 270 0 0 {name=l46 lab=on}
N -380 250 -380 270 {lab=dn}
N -380 270 -380 290 {lab=dn}
N -380 270 -300 270 {lab=dn}
C {lab_pin.sym} -300 270 0 1 {name=l47 lab=dn}
T {matched to dp} -420 380 0 0 0.2 0.2 {}

C {capa.sym} -240 300 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -240 270 0 1 {name=l48 lab=dp}
C {lab_pin.sym} -240 330 0 1 {name=l49 lab=vss}
C {capa.sym} -140 300 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -140 270 0 1 {name=l50 lab=dn}
C {lab_pin.sym} -140 330 0 1 {name=l51 lab=vss}
T {wire estimate: dp and dn routes to the eight CDAC latches, about 150 um} -260 380 0 0 0.2 0.2 {}

T {Held decision} -760 440 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 520 0 0 {name=MPHa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 490 0 1 {name=lH1 lab=vdd}
N -680 520 -660 520 {lab=vdd}
C {lab_pin.sym} -660 520 0 1 {name=lH2 lab=vdd}
C {lab_pin.sym} -720 520 0 0 {name=lH3 lab=dn}
N -680 550 -680 570 {lab=nh1}
C {sky130_fd_pr/pfet_01v8.sym} -700 600 0 0 {name=MPHb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -680 600 -660 600 {lab=vdd}
C {lab_pin.sym} -660 600 0 1 {name=lH4 lab=vdd}
C {lab_pin.sym} -720 600 0 0 {name=lH5 lab=dhb}
N -680 630 -680 640 {lab=dh}
N -680 640 -680 650 {lab=dh}
N -680 640 -580 640 {lab=dh}
N -580 640 -580 650 {lab=dh}
N -580 640 -540 640 {lab=dh}
C {lab_pin.sym} -540 640 0 1 {name=lH6 lab=dh}
C {sky130_fd_pr/nfet_01v8.sym} -700 680 0 0 {name=MNHa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 680 0 0 {name=lH7 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} -600 680 0 0 {name=MNHb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 680 0 0 {name=lH8 lab=dhb}
N -680 710 -580 710 {lab=vss}
N -680 680 -660 680 {lab=vss}
C {lab_pin.sym} -660 680 0 1 {name=lH9 lab=vss}
N -580 680 -560 680 {lab=vss}
C {lab_pin.sym} -560 680 0 1 {name=lH10 lab=vss}
C {lab_pin.sym} -630 710 3 0 {name=lH11 lab=vss}
T {NOR latch, minimum sizes: dp or dn sets it within 0.2 ns, and it holds the last decision through the reset half for the logic} -760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 520 0 0 {name=MPBa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 490 0 1 {name=lB1 lab=vdd}
N -380 520 -360 520 {lab=vdd}
C {lab_pin.sym} -360 520 0 1 {name=lB2 lab=vdd}
C {lab_pin.sym} -420 520 0 0 {name=lB3 lab=dp}
N -380 550 -380 570 {lab=nh2}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=MPBb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -380 600 -360 600 {lab=vdd}
C {lab_pin.sym} -360 600 0 1 {name=lB4 lab=vdd}
C {lab_pin.sym} -420 600 0 0 {name=lB5 lab=dh}
N -380 630 -380 640 {lab=dhb}
N -380 640 -380 650 {lab=dhb}
N -380 640 -280 640 {lab=dhb}
N -280 640 -280 650 {lab=dhb}
N -280 640 -240 640 {lab=dhb}
C {lab_pin.sym} -240 640 0 1 {name=lB6 lab=dhb}
C {sky130_fd_pr/nfet_01v8.sym} -400 680 0 0 {name=MNBa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 680 0 0 {name=lB7 lab=dp}
C {sky130_fd_pr/nfet_01v8.sym} -300 680 0 0 {name=MNBb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 680 0 0 {name=lB8 lab=dh}
N -380 710 -280 710 {lab=vss}
N -380 680 -360 680 {lab=vss}
C {lab_pin.sym} -360 680 0 1 {name=lB9 lab=vss}
N -280 680 -260 680 {lab=vss}
C {lab_pin.sym} -260 680 0 1 {name=lB10 lab=vss}
C {lab_pin.sym} -330 710 3 0 {name=lB11 lab=vss}
T {matched to the dh gate} -400 740 0 0 0.2 0.2 {}
