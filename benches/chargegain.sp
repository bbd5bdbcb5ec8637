* charge gain of the charge amplifier over the eight trim codes
* ------------------------------------------------------------------
* chargegain.sp   Charge gain, carry-over and headroom per trim code
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice
.include spice/welcs_chargeamp.spice

.param vdd=1.8
.param code=0
.param step=5m

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vdd   vdd   0  {vdd}
vcms  vcms  0  0.9
rcm   vcms  vcm  10
ib    vdd   ibias  10u
xbias ibias vcm vbn vbp vrgn vrgp vcnm vcpm vcmn vcmp vdd 0 welcs_bias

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
* cin and the writes leave on the same P11 rise; the drivers inside
* the charge amplifier set their order.
vcin   cins   0 PULSE(0 {vdd} 109.3743n 100p 100p 10.3166n 62.4996n)
rcin   cins   cin 100
vzrst  zrsts  0 PULSE({vdd} 0 106.7702n 100p 100p 15.5249n 62.4996n)
rzrst  zrsts  zrst 100
vcmfb  cmfbs  0 PULSE({vdd} 0 106.7702n 100p 100p 15.5249n 62.4996n)
rcmfb  cmfbs  cmfb 100
vpark  parks  0 PWL(0 {vdd} 57.2913n {vdd} 57.3913n 0)
rpark  parks  park 100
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
* Conversion node load
* ------------------------------------------------------------------
* four memory cells of 72 units a side, read together
xcmp node_p 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
xcmn node_n 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
* CDAC, 128 units floating across the node
xcdac node_p node_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128
* wire estimate, node and the switches of the other blocks
cwp node_p 0 40f
cwn node_n 0 40f

* ------------------------------------------------------------------
* Node reset and residue source
* ------------------------------------------------------------------
* The source closes with zrst's timing. Conversion 1 gets a common-mode
* residue of +step, conversions 2 and 3 a differential one of +step and
* -step; the ammeters count the charge put on the node and read back.
vprep prep 0 PWL(0 0.9 145.8324n 0.9 145.9324n {0.9+step/2} 171.8739n {0.9+step/2} 171.9739n 0.9
+ 208.3320n 0.9 208.4320n {0.9+step/2} 234.3735n {0.9+step/2} 234.4735n 0.9
+ 270.8316n 0.9 270.9316n {0.9-step/2} 296.8731n {0.9-step/2} 296.9731n 0.9)
vamp prep amp 0
xswnp amp nrstg node_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpp amp nrstgb node_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
vpren pren 0 PWL(0 0.9 145.8324n 0.9 145.9324n {0.9+step/2} 171.8739n {0.9+step/2} 171.9739n 0.9
+ 208.3320n 0.9 208.4320n {0.9-step/2} 234.3735n {0.9-step/2} 234.4735n 0.9
+ 270.8316n 0.9 270.9316n {0.9+step/2} 296.8731n {0.9+step/2} 296.9731n 0.9)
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
+ vbn vbp vrgn vrgp vcnm vcpm vcmn vcmp vdd 0 welcs_chargeamp

.option klu method=trap

* Starting guesses for the operating point, which the regulated and
* boosted loops otherwise keep from converging.
.nodeset v(xdut.xconveyor.gnr)=1.45 v(xdut.xconveyor.gpr)=0.54
.nodeset v(xdut.xconveyor.gnp)=1.45 v(xdut.xconveyor.gpp)=0.54
.nodeset v(xdut.xconveyor.gnn)=1.45 v(xdut.xconveyor.gpn)=0.54
.nodeset v(xdut.xconveyor.xhp.ao)=0.88 v(xdut.xconveyor.xhn.ao)=0.88
.nodeset v(xdut.xconveyor.xp)=0.9 v(xdut.xconveyor.xn)=0.9
.nodeset v(xdut.xconveyor.xhp.a)=1.2 v(xdut.xconveyor.xhn.a)=1.2
.nodeset v(xdut.xconveyor.xhp.b)=0.56 v(xdut.xconveyor.xhn.b)=0.56
.nodeset v(xdut.xconveyor.xhp.gm)=1.3 v(xdut.xconveyor.xhn.gm)=1.3
.nodeset v(xdut.xconveyor.xhp.gmn)=0.57 v(xdut.xconveyor.xhn.gmn)=0.57
.nodeset v(xdut.xconveyor.ta)=0.32 v(vcnm)=0.86 v(vcpm)=0.96
.nodeset v(xdut.z_p)=0.9 v(xdut.z_n)=0.9 v(xdut.ctln)=0.6 v(xdut.ctlp)=1.27

* ------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------
* Each code prints one chargegain_raw line: the charge put on the node
* (q1 to q4) and read back (r2 to r5, and r4c, the common mode read
* with the second differential residue) in their windows, the supply
* current and the branch current of one input device. Code 7, the
* largest output swing, also writes the node voltages and the Vds and
* Vdsat of the conveyor's saturated devices for meas/chargegain.py,
* which does the arithmetic, with the gates of the input switch and of
* a write switch for their order at the P11 rise.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* conveyor devices held in saturation, per model
set devices = ( )
foreach side xhp xhn
  foreach d xmn xm2 xm2c xmno xmnt0 xmnt1 xmnt2 xmnc xmnm xmax xmqa xmqr xmqbd xmqbe
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] )
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
  end
  foreach d xmp xm1 xm1c xmpo xmpt0 xmpt1 xmpt2 xmpc xmpm xmqd xmqe xmqb xmqbr
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] )
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
  end
  foreach d xmat xmqt
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__nfet_01v8[vds] )
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__nfet_01v8[vdsat] )
  end
  foreach d xmalx xmqbt
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__pfet_01v8[vds] )
    set devices = ( $devices @m.xdut.xconveyor.{$side}.{$d}.msky130_fd_pr__pfet_01v8[vdsat] )
  end
end
set branch = @m.xdut.xconveyor.xhp.xmn.msky130_fd_pr__nfet_01v8_lvt[id]

let k = 0
while k < 8
  alterparam code = $&k
  reset
  save i(vamp) i(vamn) i(vdd) node_p node_n xdut.z_p xdut.z_n $branch
  save xdut.xconveyor.cin_g xdut.xresmem.a1_0_wrg
  if k = 7
    save $devices
  end
  tran 0.2n 333.3312n 0 1n
  let idiff = (i(vamp) - i(vamn)) / 2
  let icomm = (i(vamp) + i(vamn)) / 2
  meas tran q1 integ idiff from=145.7324n to=169.1697n
  meas tran q2 integ idiff from=208.2320n to=231.6694n
  meas tran q3 integ idiff from=270.7316n to=294.1690n
  meas tran q4 integ icomm from=145.7324n to=169.1697n
  meas tran r2 integ idiff from=187.2988n to=208.2320n
  meas tran r3 integ idiff from=249.7984n to=270.7316n
  meas tran r4 integ idiff from=312.2980n to=333.2312n
  meas tran r5 integ icomm from=187.2988n to=208.2320n
  meas tran r4c integ icomm from=312.2980n to=333.2312n
  meas tran supply avg i(vdd) from=187.4988n to=249.9984n
  meas tran branch avg $branch from=187.4988n to=208.3320n
  echo chargegain_raw $&k $&q1 $&q2 $&q3 $&q4 $&r2 $&r3 $&r4 $&r5 $&r4c $&supply $&branch
  if k = 7
    wrdata chargegain_node.txt v(node_p) v(node_n) v(xdut.z_p) v(xdut.z_n) v(xdut.xconveyor.cin_g) v(xdut.xresmem.a1_0_wrg)
    wrdata chargegain_devices.txt $devices
  end
  let k = k + 1
end
.endc

.end
