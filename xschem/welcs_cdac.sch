v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
welcs_cdac.sch   precharged charge-sharing CDAC, eight bits
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node_p}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=node_n}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 0 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 40 0 0 {name=p7 lab=nrst}
C {ipin.sym} -400 80 0 0 {name=p8 lab=sel7}
C {ipin.sym} -400 120 0 0 {name=p9 lab=sel6}
C {ipin.sym} -400 160 0 0 {name=p10 lab=sel5}
C {ipin.sym} -400 200 0 0 {name=p11 lab=sel4}
C {ipin.sym} -400 240 0 0 {name=p12 lab=sel3}
C {ipin.sym} -400 280 0 0 {name=p13 lab=sel2}
C {ipin.sym} -400 320 0 0 {name=p14 lab=sel1}
C {ipin.sym} -400 360 0 0 {name=p15 lab=sel0}
C {ipin.sym} -400 400 0 0 {name=p16 lab=dp}
C {ipin.sym} -400 440 0 0 {name=p17 lab=dn}
C {ipin.sym} -400 480 0 0 {name=p18 lab=tmode}
C {ipin.sym} -400 520 0 0 {name=p19 lab=tbit}
C {opin.sym} -400 560 0 0 {name=p20 lab=b7}
C {opin.sym} -400 600 0 0 {name=p21 lab=b6}
C {opin.sym} -400 640 0 0 {name=p22 lab=b5}
C {opin.sym} -400 680 0 0 {name=p23 lab=b4}
C {opin.sym} -400 720 0 0 {name=p24 lab=b3}
C {opin.sym} -400 760 0 0 {name=p25 lab=b2}
C {opin.sym} -400 800 0 0 {name=p26 lab=b1}
C {opin.sym} -400 840 0 0 {name=p27 lab=b0}
C {iopin.sym} -400 880 0 0 {name=p28 lab=vdd}
C {iopin.sym} -400 920 0 0 {name=p29 lab=vss}

T {Bits and their unit capacitors} 0 -400 0 0 0.5 0.5 {}
T {Every bit is built from one 1 um cap_mim_m3_1 unit, the unit of the memory cells, as an array of separate instances. The kit's MIM model scales mismatch with its mult parameter, which the symbol's MF does not set.} 0 -340 0 0 0.25 0.25 {}

C {xschem/welcs_cdac_bit.sym} 0 0 0 0 {name=x7 tg=6 wn=0.95 wp=1.9 drv=4 pw=6 nw=4}
C {lab_pin.sym} -120 -180 0 0 {name=l7a lab=node_p}
C {lab_pin.sym} -120 -160 0 0 {name=l7b lab=node_n}
C {lab_pin.sym} -120 -140 0 0 {name=l7c lab=vrefp}
C {lab_pin.sym} -120 -120 0 0 {name=l7d lab=vrefn}
C {lab_pin.sym} -120 -100 0 0 {name=l7e lab=sel7}
C {lab_pin.sym} -120 -80 0 0 {name=l7f lab=dp}
C {lab_pin.sym} -120 -60 0 0 {name=l7g lab=dn}
C {lab_pin.sym} -120 -40 0 0 {name=l7h lab=rstb}
C {lab_pin.sym} -120 -20 0 0 {name=l7i lab=pcb}
C {lab_pin.sym} -120 0 0 0 {name=l7j lab=pc}
C {lab_pin.sym} -120 20 0 0 {name=l7k lab=vdd}
C {lab_pin.sym} -120 40 0 0 {name=l7l lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l7m lab=b7}
N 120 -180 200 -180 {lab=pa7}
N 120 -160 160 -160 {lab=pb7}
N 160 -160 160 -120 {lab=pb7}
N 160 -120 200 -120 {lab=pb7}
C {lab_pin.sym} 200 -180 0 1 {name=l7n lab=pa7}
C {lab_pin.sym} 200 -120 0 1 {name=l7o lab=pb7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C7[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {capa.sym} 280 -150 0 0 {name=Cw7a m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 280 -180 0 1 {name=l7p lab=pa7}
C {lab_pin.sym} 280 -120 0 1 {name=l7q lab=vss}
C {capa.sym} 360 -150 0 0 {name=Cw7b m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 -180 0 1 {name=l7r lab=pb7}
C {lab_pin.sym} 360 -120 0 1 {name=l7s lab=vss}
T {64 units. Six switch units of 0.95/1.9 um give 5.7/11.4 um, 1.45 kOhm at ss, 0 C and 1.7 V, where bit 6's 0.92/1.84 um unit gave 1.50 kOhm. Keep the widening small, because the plate junctions make the CDAC heavier than the memory cells (5 % moved a static SAR code at that corner). Units narrower than 0.9 um lose drive to the narrow-width threshold shift. Drivers of 4 and precharge of 6 and 4 settle 170 fF within a phase. Wire estimate: 2 fF a plate.} -100 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 600 0 0 0 {name=x6 tg=3 wn=0.92 wp=1.84 drv=2 pw=3 nw=2}
C {lab_pin.sym} 480 -180 0 0 {name=l6a lab=node_p}
C {lab_pin.sym} 480 -160 0 0 {name=l6b lab=node_n}
C {lab_pin.sym} 480 -140 0 0 {name=l6c lab=vrefp}
C {lab_pin.sym} 480 -120 0 0 {name=l6d lab=vrefn}
C {lab_pin.sym} 480 -100 0 0 {name=l6e lab=sel6}
C {lab_pin.sym} 480 -80 0 0 {name=l6f lab=dp}
C {lab_pin.sym} 480 -60 0 0 {name=l6g lab=dn}
C {lab_pin.sym} 480 -40 0 0 {name=l6h lab=rstb}
C {lab_pin.sym} 480 -20 0 0 {name=l6i lab=pcb}
C {lab_pin.sym} 480 0 0 0 {name=l6j lab=pc}
C {lab_pin.sym} 480 20 0 0 {name=l6k lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l6l lab=vss}
C {lab_pin.sym} 720 -140 0 1 {name=l6m lab=b6}
N 720 -180 800 -180 {lab=pa6}
N 720 -160 760 -160 {lab=pb6}
N 760 -160 760 -120 {lab=pb6}
N 760 -120 800 -120 {lab=pb6}
C {lab_pin.sym} 800 -180 0 1 {name=l6n lab=pa6}
C {lab_pin.sym} 800 -120 0 1 {name=l6o lab=pb6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=C6[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {capa.sym} 880 -150 0 0 {name=Cw6a m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 880 -180 0 1 {name=l6p lab=pa6}
C {lab_pin.sym} 880 -120 0 1 {name=l6q lab=vss}
C {capa.sym} 960 -150 0 0 {name=Cw6b m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 -180 0 1 {name=l6r lab=pb6}
C {lab_pin.sym} 960 -120 0 1 {name=l6s lab=vss}
T {32 units, three switch units of 0.92/1.84 um. Wire estimate: 1 fF a plate.} 500 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 1200 0 0 0 {name=x5 tg=3 wn=0.46 wp=0.92 drv=1 pw=2 nw=1}
C {lab_pin.sym} 1080 -180 0 0 {name=l5a lab=node_p}
C {lab_pin.sym} 1080 -160 0 0 {name=l5b lab=node_n}
C {lab_pin.sym} 1080 -140 0 0 {name=l5c lab=vrefp}
C {lab_pin.sym} 1080 -120 0 0 {name=l5d lab=vrefn}
C {lab_pin.sym} 1080 -100 0 0 {name=l5e lab=sel5}
C {lab_pin.sym} 1080 -80 0 0 {name=l5f lab=dp}
C {lab_pin.sym} 1080 -60 0 0 {name=l5g lab=dn}
C {lab_pin.sym} 1080 -40 0 0 {name=l5h lab=rstb}
C {lab_pin.sym} 1080 -20 0 0 {name=l5i lab=pcb}
C {lab_pin.sym} 1080 0 0 0 {name=l5j lab=pc}
C {lab_pin.sym} 1080 20 0 0 {name=l5k lab=vdd}
C {lab_pin.sym} 1080 40 0 0 {name=l5l lab=vss}
C {lab_pin.sym} 1320 -140 0 1 {name=l5m lab=b5}
N 1320 -180 1400 -180 {lab=pa5}
N 1320 -160 1360 -160 {lab=pb5}
N 1360 -160 1360 -120 {lab=pb5}
N 1360 -120 1400 -120 {lab=pb5}
C {lab_pin.sym} 1400 -180 0 1 {name=l5n lab=pa5}
C {lab_pin.sym} 1400 -120 0 1 {name=l5o lab=pb5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=C5[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {16 units} 1100 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 1800 0 0 0 {name=x4 tg=1 wn=0.69 wp=1.38 drv=1 pw=1 nw=1}
C {lab_pin.sym} 1680 -180 0 0 {name=l4a lab=node_p}
C {lab_pin.sym} 1680 -160 0 0 {name=l4b lab=node_n}
C {lab_pin.sym} 1680 -140 0 0 {name=l4c lab=vrefp}
C {lab_pin.sym} 1680 -120 0 0 {name=l4d lab=vrefn}
C {lab_pin.sym} 1680 -100 0 0 {name=l4e lab=sel4}
C {lab_pin.sym} 1680 -80 0 0 {name=l4f lab=dp}
C {lab_pin.sym} 1680 -60 0 0 {name=l4g lab=dn}
C {lab_pin.sym} 1680 -40 0 0 {name=l4h lab=rstb}
C {lab_pin.sym} 1680 -20 0 0 {name=l4i lab=pcb}
C {lab_pin.sym} 1680 0 0 0 {name=l4j lab=pc}
C {lab_pin.sym} 1680 20 0 0 {name=l4k lab=vdd}
C {lab_pin.sym} 1680 40 0 0 {name=l4l lab=vss}
C {lab_pin.sym} 1920 -140 0 1 {name=l4m lab=b4}
N 1920 -180 2000 -180 {lab=pa4}
N 1920 -160 1960 -160 {lab=pb4}
N 1960 -160 1960 -120 {lab=pb4}
N 1960 -120 2000 -120 {lab=pb4}
C {lab_pin.sym} 2000 -180 0 1 {name=l4n lab=pa4}
C {lab_pin.sym} 2000 -120 0 1 {name=l4o lab=pb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -150 0 0 {name=C4[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {8 units} 1700 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 2400 0 0 0 {name=x3 tg=1 wn=0.42 wp=0.69 drv=1 pw=1 nw=1}
C {lab_pin.sym} 2280 -180 0 0 {name=l3a lab=node_p}
C {lab_pin.sym} 2280 -160 0 0 {name=l3b lab=node_n}
C {lab_pin.sym} 2280 -140 0 0 {name=l3c lab=vrefp}
C {lab_pin.sym} 2280 -120 0 0 {name=l3d lab=vrefn}
C {lab_pin.sym} 2280 -100 0 0 {name=l3e lab=sel3}
C {lab_pin.sym} 2280 -80 0 0 {name=l3f lab=dp}
C {lab_pin.sym} 2280 -60 0 0 {name=l3g lab=dn}
C {lab_pin.sym} 2280 -40 0 0 {name=l3h lab=rstb}
C {lab_pin.sym} 2280 -20 0 0 {name=l3i lab=pcb}
C {lab_pin.sym} 2280 0 0 0 {name=l3j lab=pc}
C {lab_pin.sym} 2280 20 0 0 {name=l3k lab=vdd}
C {lab_pin.sym} 2280 40 0 0 {name=l3l lab=vss}
C {lab_pin.sym} 2520 -140 0 1 {name=l3m lab=b3}
N 2520 -180 2600 -180 {lab=pa3}
N 2520 -160 2560 -160 {lab=pb3}
N 2560 -160 2560 -120 {lab=pb3}
N 2560 -120 2600 -120 {lab=pb3}
C {lab_pin.sym} 2600 -180 0 1 {name=l3n lab=pa3}
C {lab_pin.sym} 2600 -120 0 1 {name=l3o lab=pb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -150 0 0 {name=C3[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {4 units. From bit 4 down the switches shrink with the bit, so that plate junctions keep about the MSB's share of each bit; bits 2 to 0 sit at the minimum size} 2300 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 3000 0 0 0 {name=x2 tg=1 wn=0.42 wp=0.42 drv=1 pw=1 nw=1}
C {lab_pin.sym} 2880 -180 0 0 {name=l2a lab=node_p}
C {lab_pin.sym} 2880 -160 0 0 {name=l2b lab=node_n}
C {lab_pin.sym} 2880 -140 0 0 {name=l2c lab=vrefp}
C {lab_pin.sym} 2880 -120 0 0 {name=l2d lab=vrefn}
C {lab_pin.sym} 2880 -100 0 0 {name=l2e lab=sel2}
C {lab_pin.sym} 2880 -80 0 0 {name=l2f lab=dp}
C {lab_pin.sym} 2880 -60 0 0 {name=l2g lab=dn}
C {lab_pin.sym} 2880 -40 0 0 {name=l2h lab=rstb}
C {lab_pin.sym} 2880 -20 0 0 {name=l2i lab=pcb}
C {lab_pin.sym} 2880 0 0 0 {name=l2j lab=pc}
C {lab_pin.sym} 2880 20 0 0 {name=l2k lab=vdd}
C {lab_pin.sym} 2880 40 0 0 {name=l2l lab=vss}
C {lab_pin.sym} 3120 -140 0 1 {name=l2m lab=b2}
N 3120 -180 3200 -180 {lab=pa2}
N 3120 -160 3160 -160 {lab=pb2}
N 3160 -160 3160 -120 {lab=pb2}
N 3160 -120 3200 -120 {lab=pb2}
C {lab_pin.sym} 3200 -180 0 1 {name=l2n lab=pa2}
C {lab_pin.sym} 3200 -120 0 1 {name=l2o lab=pb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -150 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {2 units} 2900 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_bit.sym} 3600 0 0 0 {name=x1 tg=1 wn=0.42 wp=0.42 drv=1 pw=1 nw=1}
C {lab_pin.sym} 3480 -180 0 0 {name=l1a lab=node_p}
C {lab_pin.sym} 3480 -160 0 0 {name=l1b lab=node_n}
C {lab_pin.sym} 3480 -140 0 0 {name=l1c lab=vrefp}
C {lab_pin.sym} 3480 -120 0 0 {name=l1d lab=vrefn}
C {lab_pin.sym} 3480 -100 0 0 {name=l1e lab=sel1}
C {lab_pin.sym} 3480 -80 0 0 {name=l1f lab=dp}
C {lab_pin.sym} 3480 -60 0 0 {name=l1g lab=dn}
C {lab_pin.sym} 3480 -40 0 0 {name=l1h lab=rstb}
C {lab_pin.sym} 3480 -20 0 0 {name=l1i lab=pcb}
C {lab_pin.sym} 3480 0 0 0 {name=l1j lab=pc}
C {lab_pin.sym} 3480 20 0 0 {name=l1k lab=vdd}
C {lab_pin.sym} 3480 40 0 0 {name=l1l lab=vss}
C {lab_pin.sym} 3720 -140 0 1 {name=l1m lab=b1}
N 3720 -180 3800 -180 {lab=pa1}
N 3720 -160 3760 -160 {lab=pb1}
N 3760 -160 3760 -120 {lab=pb1}
N 3760 -120 3800 -120 {lab=pb1}
C {lab_pin.sym} 3800 -180 0 1 {name=l1n lab=pa1}
C {lab_pin.sym} 3800 -120 0 1 {name=l1o lab=pb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -150 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {1 unit} 3500 80 0 0 0.2 0.2 {}

C {xschem/welcs_cdac_lsb.sym} 4200 0 0 0 {name=x0}
C {lab_pin.sym} 4080 -180 0 0 {name=l0a lab=node_p}
C {lab_pin.sym} 4080 -160 0 0 {name=l0b lab=node_n}
C {lab_pin.sym} 4080 -140 0 0 {name=l0c lab=vrefp}
C {lab_pin.sym} 4080 -120 0 0 {name=l0d lab=vcm}
C {lab_pin.sym} 4080 -100 0 0 {name=l0e lab=sel0}
C {lab_pin.sym} 4080 -80 0 0 {name=l0f lab=dp}
C {lab_pin.sym} 4080 -60 0 0 {name=l0g lab=dn}
C {lab_pin.sym} 4080 -40 0 0 {name=l0h lab=tmode}
C {lab_pin.sym} 4080 -20 0 0 {name=l0i lab=tbit}
C {lab_pin.sym} 4080 0 0 0 {name=l0j lab=rstb}
C {lab_pin.sym} 4080 20 0 0 {name=l0k lab=pcb}
C {lab_pin.sym} 4080 40 0 0 {name=l0l lab=pc}
C {lab_pin.sym} 4080 60 0 0 {name=l0m lab=vdd}
C {lab_pin.sym} 4080 80 0 0 {name=l0n lab=vss}
C {lab_pin.sym} 4320 -140 0 1 {name=l0o lab=b0}
N 4320 -180 4400 -180 {lab=pa0}
N 4320 -160 4360 -160 {lab=pb0}
N 4360 -160 4360 -120 {lab=pb0}
N 4360 -120 4400 -120 {lab=pb0}
C {lab_pin.sym} 4400 -180 0 1 {name=l0p lab=pa0}
C {lab_pin.sym} 4400 -120 0 1 {name=l0q lab=pb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -150 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {1 unit across vrefp and vcm: half the swing, one LSB} 4100 120 0 0 0.2 0.2 {}

T {Plate charge dummies} 2680 -420 0 0 0.3 0.3 {}
T {Bits 3 to 0 carry the junctions, overlaps and precharge injection of minimum switches, about 2 fF a plate beside 2.6 fF units. A PMOS dummy on pa (gate pc) and an NMOS dummy on pb (gate pcb) turn on as the precharge opens and take back that excess. Their channel charge follows the threshold, so the lengths balance the per-bit charge between ss_cold and ff_hot} 2680 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -250 0 0 {name=MDP3 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2740 -280 2780 -280 {lab=pa3}
N 2740 -220 2780 -220 {lab=pa3}
N 2780 -280 2780 -220 {lab=pa3}
C {lab_pin.sym} 2780 -280 0 1 {name=l3p lab=pa3}
N 2740 -250 2760 -250 {lab=vdd}
C {lab_pin.sym} 2760 -250 0 1 {name=l3q lab=vdd}
C {lab_pin.sym} 2700 -250 0 0 {name=l3r lab=pc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -50 0 0 {name=MDN3 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2740 -80 2780 -80 {lab=pb3}
N 2740 -20 2780 -20 {lab=pb3}
N 2780 -80 2780 -20 {lab=pb3}
C {lab_pin.sym} 2780 -80 0 1 {name=l3s lab=pb3}
N 2740 -50 2760 -50 {lab=vss}
C {lab_pin.sym} 2760 -50 0 1 {name=l3t lab=vss}
C {lab_pin.sym} 2700 -50 0 0 {name=l3u lab=pcb}
T {0.8 um: 4 units} 2690 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -250 0 0 {name=MDP2 L=1.1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3340 -280 3380 -280 {lab=pa2}
N 3340 -220 3380 -220 {lab=pa2}
N 3380 -280 3380 -220 {lab=pa2}
C {lab_pin.sym} 3380 -280 0 1 {name=l2p lab=pa2}
N 3340 -250 3360 -250 {lab=vdd}
C {lab_pin.sym} 3360 -250 0 1 {name=l2q lab=vdd}
C {lab_pin.sym} 3300 -250 0 0 {name=l2r lab=pc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3320 -50 0 0 {name=MDN2 L=1.1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3340 -80 3380 -80 {lab=pb2}
N 3340 -20 3380 -20 {lab=pb2}
N 3380 -80 3380 -20 {lab=pb2}
C {lab_pin.sym} 3380 -80 0 1 {name=l2s lab=pb2}
N 3340 -50 3360 -50 {lab=vss}
C {lab_pin.sym} 3360 -50 0 1 {name=l2t lab=vss}
C {lab_pin.sym} 3300 -50 0 0 {name=l2u lab=pcb}
T {1.1 um: 2 units} 3290 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -250 0 0 {name=MDP1 L=1.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3940 -280 3980 -280 {lab=pa1}
N 3940 -220 3980 -220 {lab=pa1}
N 3980 -280 3980 -220 {lab=pa1}
C {lab_pin.sym} 3980 -280 0 1 {name=l1p lab=pa1}
N 3940 -250 3960 -250 {lab=vdd}
C {lab_pin.sym} 3960 -250 0 1 {name=l1q lab=vdd}
C {lab_pin.sym} 3900 -250 0 0 {name=l1r lab=pc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 -50 0 0 {name=MDN1 L=1.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3940 -80 3980 -80 {lab=pb1}
N 3940 -20 3980 -20 {lab=pb1}
N 3980 -80 3980 -20 {lab=pb1}
C {lab_pin.sym} 3980 -80 0 1 {name=l1s lab=pb1}
N 3940 -50 3960 -50 {lab=vss}
C {lab_pin.sym} 3960 -50 0 1 {name=l1t lab=vss}
C {lab_pin.sym} 3900 -50 0 0 {name=l1u lab=pcb}
T {1.25 um: 1 unit} 3890 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4520 -250 0 0 {name=MDP0 L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4540 -280 4580 -280 {lab=pa0}
N 4540 -220 4580 -220 {lab=pa0}
N 4580 -280 4580 -220 {lab=pa0}
C {lab_pin.sym} 4580 -280 0 1 {name=l0r lab=pa0}
N 4540 -250 4560 -250 {lab=vdd}
C {lab_pin.sym} 4560 -250 0 1 {name=l0s lab=vdd}
C {lab_pin.sym} 4500 -250 0 0 {name=l0t lab=pc}
T {2 um, pa only: pb sits at vcm and adds no charge} 4490 -190 0 0 0.2 0.2 {}

T {Latch reset and precharge drivers} 0 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPR L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l10 lab=vdd}
N 20 420 40 420 {lab=vdd}
C {lab_pin.sym} 40 420 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNR L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 520 40 520 {lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=vss}
N -20 420 -40 420 {lab=pre}
N -40 420 -40 470 {lab=pre}
N -40 470 -40 520 {lab=pre}
N -40 520 -20 520 {lab=pre}
C {lab_pin.sym} -40 470 0 0 {name=l14 lab=pre}
N 20 450 20 470 {lab=rstb}
N 20 470 20 490 {lab=rstb}
N 20 470 80 470 {lab=rstb}
C {lab_pin.sym} 80 470 0 1 {name=l15 lab=rstb}
T {rstb: sixteen 1 um reset gates and the row, 2/1 um} -40 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MPD1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l16 lab=vdd}
N 320 420 340 420 {lab=vdd}
C {lab_pin.sym} 340 420 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MND1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 520 340 520 {lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=l19 lab=vss}
N 280 420 260 420 {lab=pre}
N 260 420 260 470 {lab=pre}
N 260 470 260 520 {lab=pre}
N 260 520 280 520 {lab=pre}
C {lab_pin.sym} 260 470 0 0 {name=l20 lab=pre}
N 320 450 320 470 {lab=pd1}
N 320 470 320 490 {lab=pd1}
N 320 470 380 470 {lab=pd1}
C {lab_pin.sym} 380 470 0 1 {name=l21 lab=pd1}

C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MPD2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l22 lab=vdd}
N 620 420 640 420 {lab=vdd}
C {lab_pin.sym} 640 420 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MND2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 520 640 520 {lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l25 lab=vss}
N 580 420 560 420 {lab=pd1}
N 560 420 560 470 {lab=pd1}
N 560 470 560 520 {lab=pd1}
N 560 520 580 520 {lab=pd1}
C {lab_pin.sym} 560 470 0 0 {name=l26 lab=pd1}
N 620 450 620 470 {lab=pd2}
N 620 470 620 490 {lab=pd2}
N 620 470 680 470 {lab=pd2}
C {lab_pin.sym} 680 470 0 1 {name=l27 lab=pd2}
T {two long-channel stages hold the precharge off until every node switch has opened at the P11 rise} 260 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MPC1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l28 lab=vdd}
N 920 420 940 420 {lab=vdd}
C {lab_pin.sym} 940 420 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 520 940 520 {lab=vss}
C {lab_pin.sym} 940 520 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 550 0 1 {name=l31 lab=vss}
N 880 420 860 420 {lab=pd2}
N 860 420 860 470 {lab=pd2}
N 860 470 860 520 {lab=pd2}
N 860 520 880 520 {lab=pd2}
C {lab_pin.sym} 860 470 0 0 {name=l32 lab=pd2}
N 920 450 920 470 {lab=pcb}
N 920 470 920 490 {lab=pcb}
N 920 470 980 470 {lab=pcb}
C {lab_pin.sym} 980 470 0 1 {name=l33 lab=pcb}
T {pcb: eight PMOS precharge gates, 8 um in all, and three NMOS plate dummies} 860 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MPC2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l34 lab=vdd}
N 1220 420 1240 420 {lab=vdd}
C {lab_pin.sym} 1240 420 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNC2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 520 1240 520 {lab=vss}
C {lab_pin.sym} 1240 520 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l37 lab=vss}
N 1180 420 1160 420 {lab=pcb}
N 1160 420 1160 470 {lab=pcb}
N 1160 470 1160 520 {lab=pcb}
N 1160 520 1180 520 {lab=pcb}
C {lab_pin.sym} 1160 470 0 0 {name=l38 lab=pcb}
N 1220 450 1220 470 {lab=pc}
N 1220 470 1220 490 {lab=pc}
N 1220 470 1280 470 {lab=pc}
C {lab_pin.sym} 1280 470 0 1 {name=l39 lab=pc}
T {pc: eight NMOS precharge gates and four PMOS plate dummies} 1160 590 0 0 0.2 0.2 {}

T {Node reset} 1600 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 420 0 0 {name=MPN1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l40 lab=vdd}
N 1620 420 1640 420 {lab=vdd}
C {lab_pin.sym} 1640 420 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MNN1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 520 1640 520 {lab=vss}
C {lab_pin.sym} 1640 520 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1620 550 0 1 {name=l43 lab=vss}
N 1580 420 1560 420 {lab=nrst}
N 1560 420 1560 470 {lab=nrst}
N 1560 470 1560 520 {lab=nrst}
N 1560 520 1580 520 {lab=nrst}
C {lab_pin.sym} 1560 470 0 0 {name=l44 lab=nrst}
N 1620 450 1620 470 {lab=nrstb}
N 1620 470 1620 490 {lab=nrstb}
N 1620 470 1680 470 {lab=nrstb}
C {lab_pin.sym} 1680 470 0 1 {name=l45 lab=nrstb}
T {strong 1.68 um pull-up opens the PMOS switches at once. The 0.42/2 pull-down closes them 0.5 ns after nrst rises, after the residue write and conveyor input switches have opened} 1520 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l46 lab=vdd}
N 1920 420 1940 420 {lab=vdd}
C {lab_pin.sym} 1940 420 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MNN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 520 1940 520 {lab=vss}
C {lab_pin.sym} 1940 520 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l49 lab=vss}
N 1880 420 1860 420 {lab=nrstb}
N 1860 420 1860 470 {lab=nrstb}
N 1860 470 1860 520 {lab=nrstb}
N 1860 520 1880 520 {lab=nrstb}
C {lab_pin.sym} 1860 470 0 0 {name=l50 lab=nrstb}
N 1920 450 1920 470 {lab=nrstg}
N 1920 470 1920 490 {lab=nrstg}
N 1920 470 1980 470 {lab=nrstg}
C {lab_pin.sym} 1980 470 0 1 {name=l51 lab=nrstg}
T {minimum pull-up follows the slow nrstb, so the NMOS switches close after the PMOS ones; 0.84 um pull-down opens them at once} 1820 610 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 470 0 0 {name=MRNP L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 470 0 1 {name=MRPP L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2200 440 2260 440 {lab=node_p}
N 2200 500 2260 500 {lab=vcm}
C {lab_pin.sym} 2200 440 0 0 {name=l52 lab=node_p}
C {lab_pin.sym} 2200 500 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 2160 470 0 0 {name=l54 lab=nrstg}
C {lab_pin.sym} 2300 470 0 1 {name=l55 lab=nrstb}
N 2200 470 2220 470 {lab=vss}
C {lab_pin.sym} 2220 470 0 1 {name=l56 lab=vss}
N 2260 470 2240 470 {lab=vdd}
C {lab_pin.sym} 2240 470 0 0 {name=l57 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 470 0 0 {name=MRNN L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 470 0 1 {name=MRPN L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2500 440 2560 440 {lab=node_n}
N 2500 500 2560 500 {lab=vcm}
C {lab_pin.sym} 2500 440 0 0 {name=l58 lab=node_n}
C {lab_pin.sym} 2500 500 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 2460 470 0 0 {name=l60 lab=nrstg}
C {lab_pin.sym} 2600 470 0 1 {name=l61 lab=nrstb}
N 2500 470 2520 470 {lab=vss}
C {lab_pin.sym} 2520 470 0 1 {name=l62 lab=vss}
N 2560 470 2540 470 {lab=vdd}
C {lab_pin.sym} 2540 470 0 0 {name=l63 lab=vdd}
T {lvt 3/0.15 and 6/0.35: under 3 kOhm from 0.45 to 1.35 V at ss_cold} 2160 540 0 0 0.2 0.2 {}

C {capa.sym} 2800 470 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 440 0 1 {name=l64 lab=node_p}
C {lab_pin.sym} 2800 500 0 1 {name=l65 lab=vss}
C {capa.sym} 2880 470 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2880 440 0 1 {name=l66 lab=node_n}
C {lab_pin.sym} 2880 500 0 1 {name=l67 lab=vss}
T {wire estimate: node routes across the eight bits} 2780 540 0 0 0.2 0.2 {}
