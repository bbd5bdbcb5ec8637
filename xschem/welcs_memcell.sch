v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welcs_memcell.sch   differential sampler memory cell} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=in_p}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=in_n}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=node_p}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=node_n}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=wr}
C {ipin.sym} -200 0 0 0 {name=p6 lab=rd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p8 lab=vss}
T {Write and read drivers} 380 -50 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=wr}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=wrb}
C {lab_pin.sym} 420 100 0 1 {name=l4 lab=vdd}
T {input driver} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l5 lab=wrb}
C {lab_pin.sym} 800 100 0 0 {name=l6 lab=wr}
C {lab_pin.sym} 840 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l8 lab=vss}
T {input driver} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l10 lab=wrb}
C {lab_pin.sym} 1260 130 0 1 {name=l11 lab=wr_i}
C {lab_pin.sym} 1260 100 0 1 {name=l12 lab=vdd}
T {restores wr polarity} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=wr_i}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=wrb}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vss}
T {restores wr polarity} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 100 0 0 {name=l18 lab=rd}
C {lab_pin.sym} 2100 130 0 1 {name=l19 lab=rdb}
C {lab_pin.sym} 2100 100 0 1 {name=l20 lab=vdd}
T {input driver} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l21 lab=rdb}
C {lab_pin.sym} 2480 100 0 0 {name=l22 lab=rd}
C {lab_pin.sym} 2520 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l24 lab=vss}
T {input driver} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=wr_i}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=gwb}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vdd}
T {write PMOS gate: falls only once grb is high, after the read NMOS gate has fallen} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 300 0 0 {name=MP4b L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l30 lab=grb}
C {lab_pin.sym} 840 330 0 1 {name=l31 lab=gwb}
C {lab_pin.sym} 840 300 0 1 {name=l32 lab=vdd}
T {parallel pull-up} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MN4a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l33 lab=gwb}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=wr_i}
C {lab_pin.sym} 1260 330 0 1 {name=l35 lab=gwb_s1}
C {lab_pin.sym} 1260 300 0 1 {name=l36 lab=vss}
T {series pull-down, 2 high} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 300 0 0 {name=MN4b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l37 lab=gwb_s1}
C {lab_pin.sym} 1640 300 0 0 {name=l38 lab=grb}
C {lab_pin.sym} 1680 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l40 lab=vss}
T {series pull-down, 2 high} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2060 300 0 0 {name=l42 lab=gwb}
C {lab_pin.sym} 2100 330 0 1 {name=l43 lab=gw}
C {lab_pin.sym} 2100 300 0 1 {name=l44 lab=vdd}
T {about 10 fF of TG gates} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=gw}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=gwb}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=vss}
T {write NMOS gate, last to rise and first to fall} 2560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP6a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=rdb}
C {lab_pin.sym} 420 530 0 1 {name=l51 lab=gr_s1}
C {lab_pin.sym} 420 500 0 1 {name=l52 lab=vdd}
T {read NMOS gate: rises only once gw is low, after the write PMOS gate has risen} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 500 0 0 {name=MP6b L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 470 0 1 {name=l53 lab=gr_s1}
C {lab_pin.sym} 800 500 0 0 {name=l54 lab=gw}
C {lab_pin.sym} 840 530 0 1 {name=l55 lab=gr}
C {lab_pin.sym} 840 500 0 1 {name=l56 lab=vdd}
T {series pull-up} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MN6a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l57 lab=gr}
C {lab_pin.sym} 1220 500 0 0 {name=l58 lab=rdb}
C {lab_pin.sym} 1260 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1260 500 0 1 {name=l60 lab=vss}
T {parallel pull-down} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 500 0 0 {name=MN6b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 1 {name=l61 lab=gr}
C {lab_pin.sym} 1640 500 0 0 {name=l62 lab=gw}
C {lab_pin.sym} 1680 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1680 500 0 1 {name=l64 lab=vss}
T {parallel pull-down} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 500 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2060 500 0 0 {name=l66 lab=gr}
C {lab_pin.sym} 2100 530 0 1 {name=l67 lab=grb}
C {lab_pin.sym} 2100 500 0 1 {name=l68 lab=vdd}
T {about 20 fF of TG gates} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l69 lab=grb}
C {lab_pin.sym} 2480 500 0 0 {name=l70 lab=gr}
C {lab_pin.sym} 2520 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2520 500 0 1 {name=l72 lab=vss}
T {read PMOS gate, last to fall and first to rise} 2560 440 0 0 0.2 0.2 {}
T {Write switches} 380 650 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MWNP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l73 lab=top_p}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=gw}
C {lab_pin.sym} 420 830 0 1 {name=l75 lab=in_p}
C {lab_pin.sym} 420 800 0 1 {name=l76 lab=vss}
T {lvt 2 um, body to vss: write budget at ss_cold with little channel charge, which adds to the sampled charge} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 800 0 0 {name=MWPP L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l77 lab=in_p}
C {lab_pin.sym} 800 800 0 0 {name=l78 lab=gwb}
C {lab_pin.sym} 840 830 0 1 {name=l79 lab=top_p}
C {lab_pin.sym} 840 800 0 1 {name=l80 lab=vdd}
T {lvt 4 um, body to vdd: carries the upper half of the range} 880 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 800 0 0 {name=MWNN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l81 lab=top_n}
C {lab_pin.sym} 1220 800 0 0 {name=l82 lab=gw}
C {lab_pin.sym} 1260 830 0 1 {name=l83 lab=in_n}
C {lab_pin.sym} 1260 800 0 1 {name=l84 lab=vss}
T {as MWNP} 1300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 800 0 0 {name=MWPN L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l85 lab=in_n}
C {lab_pin.sym} 1640 800 0 0 {name=l86 lab=gwb}
C {lab_pin.sym} 1680 830 0 1 {name=l87 lab=top_n}
C {lab_pin.sym} 1680 800 0 1 {name=l88 lab=vdd}
T {as MWPP} 1720 740 0 0 0.2 0.2 {}
T {Read switches} 380 950 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=MRNP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l89 lab=node_p}
C {lab_pin.sym} 380 1100 0 0 {name=l90 lab=gr}
C {lab_pin.sym} 420 1130 0 1 {name=l91 lab=top_p}
C {lab_pin.sym} 420 1100 0 1 {name=l92 lab=vss}
T {lvt 2.5 um: shares charge within P0, and its junctions set the cell charge match to the CDAC} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1100 0 0 {name=MRPP L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1070 0 1 {name=l93 lab=top_p}
C {lab_pin.sym} 800 1100 0 0 {name=l94 lab=grb}
C {lab_pin.sym} 840 1130 0 1 {name=l95 lab=node_p}
C {lab_pin.sym} 840 1100 0 1 {name=l96 lab=vdd}
T {lvt 5 um, body to vdd} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1100 0 0 {name=MRNN L=0.15 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l97 lab=node_n}
C {lab_pin.sym} 1220 1100 0 0 {name=l98 lab=gr}
C {lab_pin.sym} 1260 1130 0 1 {name=l99 lab=top_n}
C {lab_pin.sym} 1260 1100 0 1 {name=l100 lab=vss}
T {as MRNP} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1100 0 0 {name=MRPN L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 1 {name=l101 lab=top_n}
C {lab_pin.sym} 1640 1100 0 0 {name=l102 lab=grb}
C {lab_pin.sym} 1680 1130 0 1 {name=l103 lab=node_n}
C {lab_pin.sym} 1680 1100 0 1 {name=l104 lab=vdd}
T {as MRPP} 1720 1040 0 0 0.2 0.2 {}
T {Hold capacitors} 380 1250 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C1 model=cap_mim_m3_1 W=9.76 L=9.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l105 lab=top_p}
C {lab_pin.sym} 400 1430 0 1 {name=l106 lab=vss}
T {197.9 fF: four cells match the CDAC full-scale charge} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1400 0 0 {name=C2 model=cap_mim_m3_1 W=9.76 L=9.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l107 lab=top_n}
C {lab_pin.sym} 820 1430 0 1 {name=l108 lab=vss}
T {matched to C1} 880 1340 0 0 0.2 0.2 {}
C {capa.sym} 1240 1400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1240 1370 0 1 {name=l109 lab=node_p}
C {lab_pin.sym} 1240 1430 0 1 {name=l110 lab=vss}
T {share of the node bus across one cell, about 10 um} 1280 1340 0 0 0.2 0.2 {}
C {capa.sym} 1660 1400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1660 1370 0 1 {name=l111 lab=node_n}
C {lab_pin.sym} 1660 1430 0 1 {name=l112 lab=vss}
T {share of the node bus, as node_p} 1700 1340 0 0 0.2 0.2 {}
