v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_memcell.sch   differential sampler memory cell
------------------------------------------------------------} -400 -440 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=node_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=node_n}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=wr}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=rd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}

T {Input buffers} 0 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=vdd}
N 20 -180 40 -180 {lab=vdd}
C {lab_pin.sym} 40 -180 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=vss}
N -20 -180 -40 -180 {lab=wr}
N -40 -180 -40 -130 {lab=wr}
N -40 -130 -40 -80 {lab=wr}
N -40 -80 -20 -80 {lab=wr}
C {lab_pin.sym} -40 -130 0 0 {name=l5 lab=wr}
N 20 -150 20 -130 {lab=wrb}
N 20 -130 20 -110 {lab=wrb}
N 20 -130 100 -130 {lab=wrb}

C {sky130_fd_pr/pfet_01v8.sym} 140 -180 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -210 0 1 {name=l6 lab=vdd}
N 160 -180 180 -180 {lab=vdd}
C {lab_pin.sym} 180 -180 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 -80 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -80 180 -80 {lab=vss}
C {lab_pin.sym} 180 -80 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 160 -50 0 1 {name=l9 lab=vss}
N 120 -180 100 -180 {lab=wrb}
N 100 -180 100 -130 {lab=wrb}
N 100 -130 100 -80 {lab=wrb}
N 100 -80 120 -80 {lab=wrb}
N 160 -150 160 -130 {lab=wr_i}
N 160 -130 160 -110 {lab=wr_i}
N 160 -130 240 -130 {lab=wr_i}
C {lab_pin.sym} 240 -130 0 1 {name=l10 lab=wr_i}
T {two minimum inverters restore wr as a local edge} -40 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 340 -180 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -210 0 1 {name=l11 lab=vdd}
N 360 -180 380 -180 {lab=vdd}
C {lab_pin.sym} 380 -180 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -80 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -80 380 -80 {lab=vss}
C {lab_pin.sym} 380 -80 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 360 -50 0 1 {name=l14 lab=vss}
N 320 -180 300 -180 {lab=rd}
N 300 -180 300 -130 {lab=rd}
N 300 -130 300 -80 {lab=rd}
N 300 -80 320 -80 {lab=rd}
C {lab_pin.sym} 300 -130 0 0 {name=l15 lab=rd}
N 360 -150 360 -130 {lab=rdb}
N 360 -130 360 -110 {lab=rdb}
N 360 -130 440 -130 {lab=rdb}
C {lab_pin.sym} 440 -130 0 1 {name=l16 lab=rdb}

T {Break-before-make gates} 0 60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MP4a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 180 0 0 {name=MP4b L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 150 120 150 {lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l17 lab=vdd}
N 20 180 40 180 {lab=vdd}
C {lab_pin.sym} 40 180 0 1 {name=l18 lab=vdd}
N 120 180 140 180 {lab=vdd}
C {lab_pin.sym} 140 180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l20 lab=wr_i}
C {lab_pin.sym} 80 180 0 0 {name=l21 lab=grb}
N 20 210 20 230 {lab=gwb}
N 20 230 120 230 {lab=gwb}
N 120 210 120 230 {lab=gwb}
N 20 230 20 250 {lab=gwb}
C {lab_pin.sym} 120 230 0 1 {name=l22 lab=gwb}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN4a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l23 lab=wr_i}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 1 {name=l24 lab=vss}
N 20 310 20 330 {lab=gws}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN4b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l25 lab=grb}
N 20 360 40 360 {lab=vss}
C {lab_pin.sym} 40 360 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=vss}
T {gwb: write PMOS gate, falls only once grb is high, after the read NMOS gate has fallen} -40 420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 240 180 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l28 lab=vdd}
N 260 180 280 180 {lab=vdd}
C {lab_pin.sym} 280 180 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 280 280 280 {lab=vss}
C {lab_pin.sym} 280 280 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 260 310 0 1 {name=l31 lab=vss}
N 220 180 200 180 {lab=gwb}
N 200 180 200 230 {lab=gwb}
N 200 230 200 280 {lab=gwb}
N 200 280 220 280 {lab=gwb}
C {lab_pin.sym} 200 230 0 0 {name=l32 lab=gwb}
N 260 210 260 230 {lab=gw}
N 260 230 260 250 {lab=gw}
N 260 230 320 230 {lab=gw}
C {lab_pin.sym} 320 230 0 1 {name=l33 lab=gw}
T {gw: write NMOS gate, last to rise and first to fall, about 10 fF} 200 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 180 0 0 {name=MP6a L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l34 lab=vdd}
N 520 180 540 180 {lab=vdd}
C {lab_pin.sym} 540 180 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 480 180 0 0 {name=l36 lab=rdb}
N 520 210 520 230 {lab=grs}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MP6b L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 260 540 260 {lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 260 0 0 {name=l38 lab=gw}
N 520 290 520 310 {lab=gr}
N 520 310 620 310 {lab=gr}
N 520 310 520 330 {lab=gr}
N 620 310 620 330 {lab=gr}
C {lab_pin.sym} 620 310 0 1 {name=l39 lab=gr}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MN6a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 360 0 0 {name=l40 lab=rdb}
N 520 360 540 360 {lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 520 390 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MN6b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l43 lab=gw}
N 620 360 640 360 {lab=vss}
C {lab_pin.sym} 640 360 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 620 390 0 1 {name=l45 lab=vss}
T {gr: read NMOS gate, rises only once gw is low, after the write PMOS gate has risen} 460 420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 760 180 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 1 {name=l46 lab=vdd}
N 780 180 800 180 {lab=vdd}
C {lab_pin.sym} 800 180 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 280 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 280 800 280 {lab=vss}
C {lab_pin.sym} 800 280 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 780 310 0 1 {name=l49 lab=vss}
N 740 180 720 180 {lab=gr}
N 720 180 720 230 {lab=gr}
N 720 230 720 280 {lab=gr}
N 720 280 740 280 {lab=gr}
C {lab_pin.sym} 720 230 0 0 {name=l50 lab=gr}
N 780 210 780 230 {lab=grb}
N 780 230 780 250 {lab=grb}
N 780 230 840 230 {lab=grb}
C {lab_pin.sym} 840 230 0 1 {name=l51 lab=grb}
T {grb: read PMOS gate, about 20 fF} 720 340 0 0 0.2 0.2 {}

T {Write and read switches} 0 500 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 620 0 0 {name=MWNP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 620 0 1 {name=MWPP L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 40 590 100 590 {lab=in_p}
N 40 650 100 650 {lab=top_p}
C {lab_pin.sym} 40 590 0 0 {name=l52 lab=in_p}
C {lab_pin.sym} 0 620 0 0 {name=l53 lab=gw}
C {lab_pin.sym} 140 620 0 1 {name=l54 lab=gwb}
N 40 620 60 620 {lab=vss}
C {lab_pin.sym} 60 620 0 1 {name=l55 lab=vss}
N 100 620 80 620 {lab=vdd}
C {lab_pin.sym} 80 620 0 0 {name=l56 lab=vdd}
N 40 650 40 720 {lab=top_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 750 0 0 {name=MRNP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 750 0 1 {name=MRPP L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 40 720 100 720 {lab=top_p}
N 40 780 100 780 {lab=node_p}
C {lab_pin.sym} 40 780 0 0 {name=l57 lab=node_p}
C {lab_pin.sym} 0 750 0 0 {name=l58 lab=gr}
C {lab_pin.sym} 140 750 0 1 {name=l59 lab=grb}
N 40 750 60 750 {lab=vss}
C {lab_pin.sym} 60 750 0 1 {name=l60 lab=vss}
N 100 750 80 750 {lab=vdd}
C {lab_pin.sym} 80 750 0 0 {name=l61 lab=vdd}
N 100 650 200 650 {lab=top_p}
C {lab_pin.sym} 200 650 0 1 {name=l62 lab=top_p}
T {write lvt 2/0.15 and 4/0.35: settles at ss_cold with little channel charge, which adds to the held charge} -80 820 0 0 0.2 0.2 {}
T {read lvt 2.5/0.15 and 5/0.35: shares within P0, and its junctions match the cell charge to the CDAC} -80 850 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 620 0 0 {name=MWNN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 620 0 1 {name=MWPN L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 590 500 590 {lab=in_n}
N 440 650 500 650 {lab=top_n}
C {lab_pin.sym} 440 590 0 0 {name=l63 lab=in_n}
C {lab_pin.sym} 400 620 0 0 {name=l64 lab=gw}
C {lab_pin.sym} 540 620 0 1 {name=l65 lab=gwb}
N 440 620 460 620 {lab=vss}
C {lab_pin.sym} 460 620 0 1 {name=l66 lab=vss}
N 500 620 480 620 {lab=vdd}
C {lab_pin.sym} 480 620 0 0 {name=l67 lab=vdd}
N 440 650 440 720 {lab=top_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 750 0 0 {name=MRNN L=0.15 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 750 0 1 {name=MRPN L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 720 500 720 {lab=top_n}
N 440 780 500 780 {lab=node_n}
C {lab_pin.sym} 440 780 0 0 {name=l68 lab=node_n}
C {lab_pin.sym} 400 750 0 0 {name=l69 lab=gr}
C {lab_pin.sym} 540 750 0 1 {name=l70 lab=grb}
N 440 750 460 750 {lab=vss}
C {lab_pin.sym} 460 750 0 1 {name=l71 lab=vss}
N 500 750 480 750 {lab=vdd}
C {lab_pin.sym} 480 750 0 0 {name=l72 lab=vdd}
N 500 650 600 650 {lab=top_n}
C {lab_pin.sym} 600 650 0 1 {name=l73 lab=top_n}
T {matched to the p side} 400 820 0 0 0.2 0.2 {}

T {Hold capacitors} 800 500 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 650 0 0 {name=C1[71:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l74 lab=top_p}
C {lab_pin.sym} 820 680 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 650 0 0 {name=C2[71:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l76 lab=top_n}
C {lab_pin.sym} 960 680 0 1 {name=l77 lab=vss}
T {72 units of the CDAC's 1 um unit a side: one LSB of the four summed cells equals one unit across vrefp and vrefn} 760 720 0 0 0.2 0.2 {}
C {capa.sym} 1120 650 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1120 620 0 1 {name=l78 lab=node_p}
C {lab_pin.sym} 1120 680 0 1 {name=l79 lab=vss}
C {capa.sym} 1200 650 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 620 0 1 {name=l80 lab=node_n}
C {lab_pin.sym} 1200 680 0 1 {name=l81 lab=vss}
T {wire estimate: share of the node bus across one cell, about 10 um} 1080 720 0 0 0.2 0.2 {}
