v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_comparator.sch   StrongARM comparator with gated clock} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=en}
C {opin.sym} -200 -40 0 0 {name=p5 lab=dp}
C {opin.sym} -200 0 0 0 {name=p6 lab=dn}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p8 lab=vss}
T {Enable driver and clock gate} 380 -50 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 420 100 0 1 {name=l4 lab=vdd}
T {input driver} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 800 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 840 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l8 lab=vss}
T {input driver} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1260 130 0 1 {name=l11 lab=en_i}
C {lab_pin.sym} 1260 100 0 1 {name=l12 lab=vdd}
T {restores en polarity} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=en_i}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vss}
T {restores en polarity} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=MP3a L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 2100 130 0 1 {name=l19 lab=clkgb}
C {lab_pin.sym} 2100 100 0 1 {name=l20 lab=vdd}
T {clk and en gate, 1 um stack} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MP3b L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2480 100 0 0 {name=l22 lab=en_i}
C {lab_pin.sym} 2520 130 0 1 {name=l23 lab=clkgb}
C {lab_pin.sym} 2520 100 0 1 {name=l24 lab=vdd}
T {parallel pull-up} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3a L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=clkgb}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=clkgb_s1}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
T {series pull-down, 2 high} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=MN3b L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l29 lab=clkgb_s1}
C {lab_pin.sym} 800 300 0 0 {name=l30 lab=en_i}
C {lab_pin.sym} 840 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 840 300 0 1 {name=l32 lab=vss}
T {series pull-down, 2 high} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=clkgb}
C {lab_pin.sym} 1260 330 0 1 {name=l35 lab=clkg}
C {lab_pin.sym} 1260 300 0 1 {name=l36 lab=vdd}
T {4 um: reset edge within 0.1 ns} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 300 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l37 lab=clkg}
C {lab_pin.sym} 1640 300 0 0 {name=l38 lab=clkgb}
C {lab_pin.sym} 1680 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l40 lab=vss}
T {2 um: tail and four reset gates, about 15 fF} 1720 240 0 0 0.2 0.2 {}
T {StrongARM core} 380 450 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=clkg}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vss}
T {4 um tail: integration current of the first phase} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 800 600 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 840 630 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 840 600 0 1 {name=l48 lab=vss}
T {4 um input pair: its gm sets the decision time at 1 mV} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 1220 600 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 1260 630 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1260 600 0 1 {name=l52 lab=vss}
T {matched to M1} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 600 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l53 lab=op}
C {lab_pin.sym} 1640 600 0 0 {name=l54 lab=on}
C {lab_pin.sym} 1680 630 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 1680 600 0 1 {name=l56 lab=vss}
T {2 um NMOS latch pair} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l57 lab=on}
C {lab_pin.sym} 2060 600 0 0 {name=l58 lab=op}
C {lab_pin.sym} 2100 630 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 2100 600 0 1 {name=l60 lab=vss}
T {matched to M3} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2480 600 0 0 {name=l62 lab=on}
C {lab_pin.sym} 2520 630 0 1 {name=l63 lab=op}
C {lab_pin.sym} 2520 600 0 1 {name=l64 lab=vdd}
T {2 um PMOS latch pair} 2560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=op}
C {lab_pin.sym} 420 830 0 1 {name=l67 lab=on}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=vdd}
T {matched to M5} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 800 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l70 lab=clkg}
C {lab_pin.sym} 840 830 0 1 {name=l71 lab=op}
C {lab_pin.sym} 840 800 0 1 {name=l72 lab=vdd}
T {reset of op within the low half} 880 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l74 lab=clkg}
C {lab_pin.sym} 1260 830 0 1 {name=l75 lab=on}
C {lab_pin.sym} 1260 800 0 1 {name=l76 lab=vdd}
T {reset of on} 1300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 800 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1640 800 0 0 {name=l78 lab=clkg}
C {lab_pin.sym} 1680 830 0 1 {name=l79 lab=xp}
C {lab_pin.sym} 1680 800 0 1 {name=l80 lab=vdd}
T {reset of xp, clears memory of the last decision} 1720 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2060 800 0 0 {name=l82 lab=clkg}
C {lab_pin.sym} 2100 830 0 1 {name=l83 lab=xn}
C {lab_pin.sym} 2100 800 0 1 {name=l84 lab=vdd}
T {reset of xn} 2140 740 0 0 0.2 0.2 {}
T {Return-to-zero output buffers} 380 950 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=op}
C {lab_pin.sym} 420 1130 0 1 {name=l87 lab=dp}
C {lab_pin.sym} 420 1100 0 1 {name=l88 lab=vdd}
T {rise into about 50 fF in 0.1 ns} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1100 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 1 {name=l89 lab=dp}
C {lab_pin.sym} 800 1100 0 0 {name=l90 lab=op}
C {lab_pin.sym} 840 1130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 840 1100 0 1 {name=l92 lab=vss}
T {drives eight latch inputs and wire} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1100 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 1100 0 0 {name=l94 lab=on}
C {lab_pin.sym} 1260 1130 0 1 {name=l95 lab=dn}
C {lab_pin.sym} 1260 1100 0 1 {name=l96 lab=vdd}
T {matched to dp} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1100 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 1 {name=l97 lab=dn}
C {lab_pin.sym} 1640 1100 0 0 {name=l98 lab=on}
C {lab_pin.sym} 1680 1130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1680 1100 0 1 {name=l100 lab=vss}
T {matched to dp} 1720 1040 0 0 0.2 0.2 {}
C {capa.sym} 2080 1100 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2080 1070 0 1 {name=l101 lab=dp}
C {lab_pin.sym} 2080 1130 0 1 {name=l102 lab=vss}
T {dp route to the eight CDAC latches, about 150 um} 2120 1040 0 0 0.2 0.2 {}
C {capa.sym} 2500 1100 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2500 1070 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 2500 1130 0 1 {name=l104 lab=vss}
T {dn route, as dp} 2540 1040 0 0 0.2 0.2 {}
