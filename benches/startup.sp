* start-up of the charge amplifier and bias from zero charge
* ------------------------------------------------------------------
* startup.sp   Block start-up, reset held, then conversions
* ------------------------------------------------------------------

* Every capacitor starts uncharged (uic) and the supply and bias current
* step on at t = 0, when rst_n is released. The control lines follow the
* logic's sequence: parked for two clocks, the first P0 one phase later,
* then conversions with both residue pointers running and the node held
* at vcm outside the transfers.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice
.include spice/welcs_chargeamp.spice

.param vdd=1.8
.param t0=15.625n
.param conv=62.4996n

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vvdd  vdd   0  PWL(0 0 100p {vdd})
vcms  vcms  0  PWL(0 0 100p 0.9)
rcm   vcms  vcm  10
ib    vdd   ibias  PWL(0 0 100p 10u)
xbias ibias vcm vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd 0 welcs_bias
vrst  rst_n 0  PWL(0 0 100p {vdd})

* trim code 4
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 vdd 1k

* ------------------------------------------------------------------
* Control lines, 100 ps edges behind 100 ohm
* ------------------------------------------------------------------
vpark  parks  0 PWL(0 {vdd} 10.3166n {vdd} 10.4166n 0)
rpark  parks  park 100
vcin   cins   0 PULSE(0 {vdd} {t0+46.8747n} 100p 100p 10.3166n {conv})
rcin   cins   cin 100
vzrst  zrsts  0 PULSE({vdd} 0 {t0+44.2706n} 100p 100p 15.5249n {conv})
rzrst  zrsts  zrst 100
vcmfb  cmfbs  0 PULSE({vdd} 0 {t0+44.2706n} 100p 100p 15.5249n {conv})
rcmfb  cmfbs  cmfb 100
vwr1_0 wr1_0s 0 PULSE(0 {vdd} {t0+46.8747n} 100p 100p 10.3166n {2*conv})
rwr1_0 wr1_0s wr1_0 100
vwr1_1 wr1_1s 0 PULSE(0 {vdd} {t0+46.8747n+conv} 100p 100p 10.3166n {2*conv})
rwr1_1 wr1_1s wr1_1 100
vrd1_0 rd1_0s 0 PULSE(0 {vdd} {t0+conv} 100p 100p 57.1913n {2*conv})
rrd1_0 rd1_0s rd1_0 100
vrd1_1 rd1_1s 0 PULSE(0 {vdd} {t0+2*conv} 100p 100p 57.1913n {2*conv})
rrd1_1 rd1_1s rd1_1 100
vrs1_0 rs1_0s 0 PULSE({vdd} 0 {t0+44.2706n} 100p 100p 78.0245n {2*conv})
rrs1_0 rs1_0s rs1_0 100
vrs1_1 rs1_1s 0 PULSE({vdd} 0 {t0+44.2706n+conv} 100p 100p 78.0245n {2*conv})
rrs1_1 rs1_1s rs1_1 100
vwr2_0 wr2_0s 0 PULSE(0 {vdd} {t0+46.8747n} 100p 100p 10.3166n {3*conv})
rwr2_0 wr2_0s wr2_0 100
vwr2_1 wr2_1s 0 PULSE(0 {vdd} {t0+46.8747n+conv} 100p 100p 10.3166n {3*conv})
rwr2_1 wr2_1s wr2_1 100
vwr2_2 wr2_2s 0 PULSE(0 {vdd} {t0+46.8747n+2*conv} 100p 100p 10.3166n {3*conv})
rwr2_2 wr2_2s wr2_2 100
vrd2_0 rd2_0s 0 PULSE(0 {vdd} {t0+2*conv} 100p 100p 57.1913n {3*conv})
rrd2_0 rd2_0s rd2_0 100
vrd2_1 rd2_1s 0 PULSE(0 {vdd} {t0+3*conv} 100p 100p 57.1913n {3*conv})
rrd2_1 rd2_1s rd2_1 100
vrd2_2 rd2_2s 0 PULSE(0 {vdd} {t0+4*conv} 100p 100p 57.1913n {3*conv})
rrd2_2 rd2_2s rd2_2 100
vrs2_0 rs2_0s 0 PULSE({vdd} 0 {t0+44.2706n} 100p 100p 140.5241n {3*conv})
rrs2_0 rs2_0s rs2_0 100
vrs2_1 rs2_1s 0 PULSE({vdd} 0 {t0+44.2706n+conv} 100p 100p 140.5241n {3*conv})
rrs2_1 rs2_1s rs2_1 100
vrs2_2 rs2_2s 0 PULSE({vdd} 0 {t0+44.2706n+2*conv} 100p 100p 140.5241n {3*conv})
rrs2_2 rs2_2s rs2_2 100

* ------------------------------------------------------------------
* Conversion node load, held at vcm outside the transfers
* ------------------------------------------------------------------
xcmp node_p 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
xcmn node_n 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
xcdac node_p node_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128
cwp node_p 0 40f
cwn node_n 0 40f
xswnp vcm nrstg node_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpp vcm nrstgb node_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
xswnn vcm nrstg node_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpn vcm nrstgb node_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
vnrstg  nrstgs  0 PULSE({vdd} 0 {t0+44.2706n} 100p 100p 15.5249n {conv})
rnrstg  nrstgs  nrstg 100
vnrstgb nrstgbs 0 PULSE(0 {vdd} {t0+44.2706n} 100p 100p 15.5249n {conv})
rnrstgb nrstgbs nrstgb 100

* ------------------------------------------------------------------
* Charge amplifier
* ------------------------------------------------------------------
xdut node_p node_n vcm trim0 trim1 trim2 cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2
+ vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd 0 welcs_chargeamp

.option klu method=gear

* Gear integration: with the trapezoidal rule and 0.5 ns steps the CMFB
* control lines scattered by 2 mV around their settled level at single
* samples and read as a late settle, even with time points forced 25 ps
* apart around each sample. Gear at 0.5 ns holds them within 0.2 mV.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rst_n wr1_0 wr1_1 xdut.z_p xdut.z_n xdut.ctln xdut.ctlp vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp
save xdut.xconveyor.gn xdut.xconveyor.gp
tran 0.5n 2.5u 0 0.5n uic
wrdata startup.txt v(rst_n) v(wr1_0) v(wr1_1) v(xdut.z_p) v(xdut.z_n) v(xdut.ctln) v(xdut.ctlp) v(vbn) v(vbp) v(vcnf) v(vcpf) v(vcnm) v(vcpm) v(vcmn) v(vcmp) v(xdut.xconveyor.gn) v(xdut.xconveyor.gp)
.endc

.end
