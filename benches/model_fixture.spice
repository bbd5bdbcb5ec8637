* ------------------------------------------------------------------
* model_fixture.spice   Charge amplifier on a node replica, one residue
* ------------------------------------------------------------------

.param step=5m
.param cmstep=5m

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vdd   vdd   0  {vdd}
vcms  vcms  0  0.9
rcm   vcms  vcm  10
ib    vdd   ibias  10u
xbias ibias vcm vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd 0 welcs_bias

* static trim pins
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*floor(code/4)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k

* ------------------------------------------------------------------
* Control lines, interface timing, 100 ps edges behind 100 ohm
* ------------------------------------------------------------------
vcin   cins   0 PULSE(0 {vdd} 109.3743n 100p 100p 12.9208n 62.4996n)
rcin   cins   cin 100
vzrst  zrsts  0 PULSE({vdd} 0 106.7702n 100p 100p 15.5249n 62.4996n)
rzrst  zrsts  zrst 100
vcmfb  cmfbs  0 PULSE({vdd} 0 106.7702n 100p 100p 15.5249n 62.4996n)
rcmfb  cmfbs  cmfb 100
vpark parks 0 PWL(0 {vdd} 57.2913n {vdd} 57.3913n 0)
rpark parks park 100
vwr1_0 wr1_0s 0 PULSE(0 {vdd} 109.3743n 100p 100p 10.3166n 124.9992n)
rwr1_0 wr1_0s wr1_0 100
vrd1_0 rd1_0s 0 PULSE(0 {vdd} 124.9992n 100p 100p 57.1913n 124.9992n)
rrd1_0 rd1_0s rd1_0 100
vrs1_0 rs1_0s 0 PULSE({vdd} 0 106.7702n 100p 100p 78.0245n 124.9992n)
rrs1_0 rs1_0s rs1_0 100
vwr1_1 wr1_1s 0 PULSE(0 {vdd} 171.8739n 100p 100p 10.3166n 124.9992n)
rwr1_1 wr1_1s wr1_1 100
vrd1_1 rd1_1s 0 PULSE(0 {vdd} 187.4988n 100p 100p 57.1913n 124.9992n)
rrd1_1 rd1_1s rd1_1 100
vrs1_1 rs1_1s 0 PULSE({vdd} 0 169.2697n 100p 100p 78.0245n 124.9992n)
rrs1_1 rs1_1s rs1_1 100
vwr2_0 wr2_0s 0 PULSE(0 {vdd} 109.3743n 100p 100p 10.3166n 187.4988n)
rwr2_0 wr2_0s wr2_0 100
vrd2_0 rd2_0s 0 PULSE(0 {vdd} 187.4988n 100p 100p 57.1913n 187.4988n)
rrd2_0 rd2_0s rd2_0 100
vrs2_0 rs2_0s 0 PULSE({vdd} 0 106.7702n 100p 100p 140.5241n 187.4988n)
rrs2_0 rs2_0s rs2_0 100
vwr2_1 wr2_1s 0 PULSE(0 {vdd} 171.8739n 100p 100p 10.3166n 187.4988n)
rwr2_1 wr2_1s wr2_1 100
vrd2_1 rd2_1s 0 PULSE(0 {vdd} 249.9984n 100p 100p 57.1913n 187.4988n)
rrd2_1 rd2_1s rd2_1 100
vrs2_1 rs2_1s 0 PULSE({vdd} 0 169.2697n 100p 100p 140.5241n 187.4988n)
rrs2_1 rs2_1s rs2_1 100
vwr2_2 wr2_2s 0 PULSE(0 {vdd} 234.3735n 100p 100p 10.3166n 187.4988n)
rwr2_2 wr2_2s wr2_2 100
vrd2_2 rd2_2s 0 PULSE(0 {vdd} 312.4980n 100p 100p 57.1913n 187.4988n)
rrd2_2 rd2_2s rd2_2 100
vrs2_2 rs2_2s 0 PULSE({vdd} 0 231.7694n 100p 100p 140.5241n 187.4988n)
rrs2_2 rs2_2s rs2_2 100

* ------------------------------------------------------------------
* Conversion node replica
* ------------------------------------------------------------------
* four memory cells read together, 198 fF each
xcmp0 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp1 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp2 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp3 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn0 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn1 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn2 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn3 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
* CDAC, 128 units of 2.76 fF floating across the node
xcdac node_p node_n sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1 MF=1 m=1
* wire and the switches of the other blocks
cwp node_p 0 40f
cwn node_n 0 40f

* node reset and residue source, closed with zrst's timing; the
* ammeters count the charge put on the node and the charge read back.
* Conversion 3 alone gets a residue, step differential and cmstep
* common mode.
vprep prep 0 PWL(0 0.9 208.3320n 0.9 208.4320n {0.9+step/2+cmstep} 234.3735n {0.9+step/2+cmstep} 234.4735n 0.9)
vamp prep amp 0
xswnp amp nrstg node_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpp amp nrstgb node_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
vpren pren 0 PWL(0 0.9 208.3320n 0.9 208.4320n {0.9-step/2+cmstep} 234.3735n {0.9-step/2+cmstep} 234.4735n 0.9)
vamn pren amn 0
xswnn amn nrstg node_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpn amn nrstgb node_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
vnrstg nrstgs 0 PULSE({vdd} 0 106.7702n 100p 100p 15.5249n 62.4996n)
rnrstg nrstgs nrstg 100
vnrstgb nrstgbs 0 PULSE(0 {vdd} 106.7702n 100p 100p 15.5249n 62.4996n)
rnrstgb nrstgbs nrstgb 100

* ------------------------------------------------------------------
* Charge amplifier
* ------------------------------------------------------------------
xdut node_p node_n vcm trim0 trim1 trim2 cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2
+ vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd 0 welcs_chargeamp

