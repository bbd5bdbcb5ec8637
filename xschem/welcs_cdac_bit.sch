v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_cdac_bit.sch   CDAC bit: polarity latch and plate switches
------------------------------------------------------------} -900 -560 0 0 0.4 0.4 {}
C {iopin.sym} -880 -420 0 0 {name=p1 lab=node_p}
C {iopin.sym} -880 -390 0 0 {name=p2 lab=node_n}
C {iopin.sym} -880 -360 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -880 -330 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -880 -300 0 0 {name=p5 lab=sel}
C {ipin.sym} -880 -270 0 0 {name=p6 lab=dp}
C {ipin.sym} -880 -240 0 0 {name=p7 lab=dn}
C {ipin.sym} -880 -210 0 0 {name=p8 lab=rstb}
C {ipin.sym} -880 -180 0 0 {name=p9 lab=pcb}
C {ipin.sym} -880 -150 0 0 {name=p10 lab=pc}
C {iopin.sym} -880 -120 0 0 {name=p11 lab=vdd}
C {iopin.sym} -880 -90 0 0 {name=p12 lab=vss}
C {iopin.sym} -780 -420 0 0 {name=p13 lab=pa}
C {iopin.sym} -780 -390 0 0 {name=p14 lab=pb}
C {opin.sym} -780 -360 0 0 {name=p15 lab=b}
T {b is both the decision out and the gate of the high-polarity NMOS switches} -780 -330 0 0 0.2 0.2 {}

T {High polarity latch} -640 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -260 0 0 {name=MRH L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -260 0 0 {name=l2 lab=rstb}
N -580 -260 -560 -260 {lab=vdd}
C {lab_pin.sym} -560 -260 0 1 {name=l3 lab=vdd}
T {reset, 1 um: outruns the 1 um long keeper} -720 -340 0 0 0.2 0.2 {}
N -580 -230 -580 -200 {lab=hb}
N -580 -200 -580 -130 {lab=hb}
N -580 -200 -480 -200 {lab=hb}
C {lab_pin.sym} -580 -200 0 0 {name=l4 lab=hb}

C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MSH1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -100 0 0 {name=l5 lab=dp}
N -580 -100 -560 -100 {lab=vss}
C {lab_pin.sym} -560 -100 0 1 {name=l6 lab=vss}
N -580 -70 -580 -30 {lab=hs1}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MSH2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l7 lab=sel}
N -580 0 -560 0 {lab=vss}
C {lab_pin.sym} -560 0 0 1 {name=l8 lab=vss}
N -580 30 -580 70 {lab=hs2}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=MSH3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l9 lab=lb}
N -580 100 -560 100 {lab=vss}
C {lab_pin.sym} -560 100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -580 130 0 1 {name=l11 lab=vss}
T {set: dp, sel and not low, 0.84 um each, well above the keeper} -760 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -500 -260 0 0 {name=MKPH L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -290 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -520 -260 0 0 {name=l13 lab=b}
N -480 -260 -460 -260 {lab=vdd}
C {lab_pin.sym} -460 -260 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -140 0 0 {name=MKNH L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -140 0 0 {name=l15 lab=b}
N -480 -140 -460 -140 {lab=vss}
C {lab_pin.sym} -460 -140 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -480 -110 0 1 {name=l17 lab=vss}
N -480 -230 -480 -200 {lab=hb}
N -480 -200 -480 -170 {lab=hb}
N -480 -200 -400 -200 {lab=hb}
T {keeper, 0.42/1: weak, so set and reset overwrite it} -520 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -380 -260 0 0 {name=MAPH L=0.15 W=0.84 nf=1 mult=\{drv\} ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -290 0 1 {name=l18 lab=vdd}
N -360 -260 -340 -260 {lab=vdd}
C {lab_pin.sym} -340 -260 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 -140 0 0 {name=MANH L=0.15 W=0.42 nf=1 mult=\{drv\} ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 -140 -340 -140 {lab=vss}
C {lab_pin.sym} -340 -140 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -360 -110 0 1 {name=l21 lab=vss}
N -400 -260 -400 -200 {lab=hb}
N -400 -200 -400 -140 {lab=hb}
N -360 -230 -360 -200 {lab=b}
N -360 -200 -360 -170 {lab=b}
N -360 -200 -280 -200 {lab=b}
C {lab_pin.sym} -320 -200 0 0 {name=l22 lab=b}
T {drv units: NMOS switch gates, keeper and bit out} -420 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -260 -260 0 0 {name=MBPH L=0.15 W=1.68 nf=1 mult=\{drv\} ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -290 0 1 {name=l23 lab=vdd}
N -240 -260 -220 -260 {lab=vdd}
C {lab_pin.sym} -220 -260 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -260 -140 0 0 {name=MBNH L=0.15 W=0.84 nf=1 mult=\{drv\} ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -240 -140 -220 -140 {lab=vss}
C {lab_pin.sym} -220 -140 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -240 -110 0 1 {name=l26 lab=vss}
N -280 -260 -280 -200 {lab=b}
N -280 -200 -280 -140 {lab=b}
N -240 -230 -240 -200 {lab=ghb}
N -240 -200 -240 -170 {lab=ghb}
N -240 -200 -180 -200 {lab=ghb}
C {lab_pin.sym} -180 -200 0 1 {name=l27 lab=ghb}
T {twice drv: the PMOS switch gates are five times the NMOS load} -300 -40 0 0 0.2 0.2 {}

T {Low polarity latch} 360 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 1 {name=MRL L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -290 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l29 lab=rstb}
N 580 -260 560 -260 {lab=vdd}
C {lab_pin.sym} 560 -260 0 0 {name=l30 lab=vdd}
T {matched to MRH} 620 -340 0 0 0.2 0.2 {}
N 580 -230 580 -200 {lab=lb}
N 580 -200 580 -130 {lab=lb}
N 580 -200 480 -200 {lab=lb}
C {lab_pin.sym} 580 -200 0 1 {name=l31 lab=lb}

C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 1 {name=MSL1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l32 lab=dn}
N 580 -100 560 -100 {lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l33 lab=vss}
N 580 -70 580 -30 {lab=ls1}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 1 {name=MSL2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=sel}
N 580 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vss}
N 580 30 580 70 {lab=ls2}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 1 {name=MSL3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=hb}
N 580 100 560 100 {lab=vss}
C {lab_pin.sym} 560 100 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 580 130 0 0 {name=l38 lab=vss}
T {set: dn, sel and not high} 500 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 1 {name=MKPL L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l40 lab=gl}
N 480 -260 460 -260 {lab=vdd}
C {lab_pin.sym} 460 -260 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 1 {name=MKNL L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -140 0 1 {name=l42 lab=gl}
N 480 -140 460 -140 {lab=vss}
C {lab_pin.sym} 460 -140 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 480 -110 0 0 {name=l44 lab=vss}
N 480 -230 480 -200 {lab=lb}
N 480 -200 480 -170 {lab=lb}
N 480 -200 400 -200 {lab=lb}
T {matched keeper} 440 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 380 -260 0 1 {name=MAPL L=0.15 W=0.84 nf=1 mult=\{drv\} ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -290 0 0 {name=l45 lab=vdd}
N 360 -260 340 -260 {lab=vdd}
C {lab_pin.sym} 340 -260 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 -140 0 1 {name=MANL L=0.15 W=0.42 nf=1 mult=\{drv\} ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -140 340 -140 {lab=vss}
C {lab_pin.sym} 340 -140 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 360 -110 0 0 {name=l48 lab=vss}
N 400 -260 400 -200 {lab=lb}
N 400 -200 400 -140 {lab=lb}
N 360 -230 360 -200 {lab=gl}
N 360 -200 360 -170 {lab=gl}
N 360 -200 280 -200 {lab=gl}
C {lab_pin.sym} 320 -200 0 1 {name=l49 lab=gl}
T {matched to the high side} 300 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 260 -260 0 1 {name=MBPL L=0.15 W=1.68 nf=1 mult=\{drv\} ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -290 0 0 {name=l50 lab=vdd}
N 240 -260 220 -260 {lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 1 {name=MBNL L=0.15 W=0.84 nf=1 mult=\{drv\} ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 240 -140 220 -140 {lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 240 -110 0 0 {name=l53 lab=vss}
N 280 -260 280 -200 {lab=gl}
N 280 -200 280 -140 {lab=gl}
N 240 -230 240 -200 {lab=glb}
N 240 -200 240 -170 {lab=glb}
N 240 -200 180 -200 {lab=glb}
C {lab_pin.sym} 180 -200 0 0 {name=l54 lab=glb}

T {Node switches} -640 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 400 0 0 {name=MTH1N L=0.15 W=\{wn\} nf=1 mult=\{tg\} ad=\{wn*0.29\} pd=\{2*wn+0.58\} as=\{wn*0.29\} ps=\{2*wn+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 400 0 1 {name=MTH1P L=0.35 W=\{wp\} nf=1 mult=\{tg\} ad=\{wp*0.29\} pd=\{2*wp+0.58\} as=\{wp*0.29\} ps=\{2*wp+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -600 370 -540 370 {lab=node_p}
N -600 430 -540 430 {lab=pb}
C {lab_pin.sym} -600 370 0 0 {name=l55 lab=node_p}
C {lab_pin.sym} -600 430 0 0 {name=l56 lab=pb}
C {lab_pin.sym} -640 400 0 0 {name=l57 lab=b}
C {lab_pin.sym} -500 400 0 1 {name=l58 lab=ghb}
N -600 400 -580 400 {lab=vss}
C {lab_pin.sym} -580 400 0 1 {name=l59 lab=vss}
N -540 400 -560 400 {lab=vdd}
C {lab_pin.sym} -560 400 0 0 {name=l60 lab=vdd}
T {high: plate b to node_p} -640 460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 400 0 0 {name=MTH2N L=0.15 W=\{wn\} nf=1 mult=\{tg\} ad=\{wn*0.29\} pd=\{2*wn+0.58\} as=\{wn*0.29\} ps=\{2*wn+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 400 0 1 {name=MTH2P L=0.35 W=\{wp\} nf=1 mult=\{tg\} ad=\{wp*0.29\} pd=\{2*wp+0.58\} as=\{wp*0.29\} ps=\{2*wp+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -400 370 -340 370 {lab=node_n}
N -400 430 -340 430 {lab=pa}
C {lab_pin.sym} -400 370 0 0 {name=l61 lab=node_n}
C {lab_pin.sym} -400 430 0 0 {name=l62 lab=pa}
C {lab_pin.sym} -440 400 0 0 {name=l63 lab=b}
C {lab_pin.sym} -300 400 0 1 {name=l64 lab=ghb}
N -400 400 -380 400 {lab=vss}
C {lab_pin.sym} -380 400 0 1 {name=l65 lab=vss}
N -340 400 -360 400 {lab=vdd}
C {lab_pin.sym} -360 400 0 0 {name=l66 lab=vdd}
T {high: plate a to node_n} -440 460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 400 0 0 {name=MTL1N L=0.15 W=\{wn\} nf=1 mult=\{tg\} ad=\{wn*0.29\} pd=\{2*wn+0.58\} as=\{wn*0.29\} ps=\{2*wn+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 400 0 1 {name=MTL1P L=0.35 W=\{wp\} nf=1 mult=\{tg\} ad=\{wp*0.29\} pd=\{2*wp+0.58\} as=\{wp*0.29\} ps=\{2*wp+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 100 370 160 370 {lab=node_p}
N 100 430 160 430 {lab=pa}
C {lab_pin.sym} 100 370 0 0 {name=l67 lab=node_p}
C {lab_pin.sym} 100 430 0 0 {name=l68 lab=pa}
C {lab_pin.sym} 60 400 0 0 {name=l69 lab=gl}
C {lab_pin.sym} 200 400 0 1 {name=l70 lab=glb}
N 100 400 120 400 {lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l71 lab=vss}
N 160 400 140 400 {lab=vdd}
C {lab_pin.sym} 140 400 0 0 {name=l72 lab=vdd}
T {low: plate a to node_p} 60 460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 400 0 0 {name=MTL2N L=0.15 W=\{wn\} nf=1 mult=\{tg\} ad=\{wn*0.29\} pd=\{2*wn+0.58\} as=\{wn*0.29\} ps=\{2*wn+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 400 0 1 {name=MTL2P L=0.35 W=\{wp\} nf=1 mult=\{tg\} ad=\{wp*0.29\} pd=\{2*wp+0.58\} as=\{wp*0.29\} ps=\{2*wp+0.58\} nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 300 370 360 370 {lab=node_n}
N 300 430 360 430 {lab=pb}
C {lab_pin.sym} 300 370 0 0 {name=l73 lab=node_n}
C {lab_pin.sym} 300 430 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 260 400 0 0 {name=l75 lab=gl}
C {lab_pin.sym} 400 400 0 1 {name=l76 lab=glb}
N 300 400 320 400 {lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l77 lab=vss}
N 360 400 340 400 {lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l78 lab=vdd}
T {low: plate b to node_n} 260 460 0 0 0.2 0.2 {}
T {lvt transmission gates, tg units of wn/0.15 and wp/0.35: both devices conduct near vcm at ss_cold} -640 500 0 0 0.2 0.2 {}

T {Precharge} -640 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -620 680 0 0 {name=MPA L=0.15 W=0.5 nf=1 mult=\{pw\} ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 650 0 1 {name=l79 lab=vrefp}
C {lab_pin.sym} -600 710 0 1 {name=l80 lab=pa}
C {lab_pin.sym} -640 680 0 0 {name=l81 lab=pcb}
N -600 680 -580 680 {lab=vdd}
C {lab_pin.sym} -580 680 0 1 {name=l82 lab=vdd}
T {pw units of 0.5 um: plate a to vrefp within P11} -660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 680 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=\{nw\} ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 650 0 1 {name=l83 lab=pb}
C {lab_pin.sym} -400 710 0 1 {name=l84 lab=vrefn}
C {lab_pin.sym} -440 680 0 0 {name=l85 lab=pc}
N -400 680 -380 680 {lab=vss}
C {lab_pin.sym} -380 680 0 1 {name=l86 lab=vss}
T {nw units of 0.42 um: plate b to vrefn} -460 760 0 0 0.2 0.2 {}
