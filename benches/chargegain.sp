* charge gain of the charge amplifier over the eight trim codes
* ------------------------------------------------------------------
* chargegain.sp   Charge gain, carry-over and headroom per trim code
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice
.include build/netlist/welcs_memcell.spice
.include build/netlist/welcs_cdac.spice
.include build/netlist/welcs_comparator.spice
.include spice/welcs_sampler.spice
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
* Conversion node, as the channel builds it
* ------------------------------------------------------------------
* The sampler, CDAC and comparator instances of welcs_channel, in their
* states during the transfer: the four cells of one delay read, the other
* eight idle, every CDAC bit on the node (bit 7 set by dp, bits 6 to 0 by
* dn) with pre and nrst low, and the comparator in reset. All cells write
* vcm first, and the CDAC precharges and latches its bits before 40 ns.
vrefps vrefps 0 1.35
rrefp  vrefps vrefp 10
vrefns vrefns 0 0.45
rrefn  vrefns vrefn 10

vwrall wralls 0 PWL(0 {vdd} 12n {vdd} 12.1n 0)
rwrall wralls wrall 100
vrdsel rdsels 0 PWL(0 0 14n 0 14.1n {vdd})
rrdsel rdsels rdsel 100
xsampler vcm vcm vcm vcm vcm vcm vcm vcm node_p node_n
+ wrall wrall wrall wrall wrall wrall wrall wrall wrall wrall wrall wrall
+ rdsel 0 0 rdsel 0 0 rdsel 0 0 rdsel 0 0 vdd 0
+ welcs_sampler

vpre  pres  0 PWL(0 {vdd} 14n {vdd} 14.1n 0)
rpre  pres  pre 100
vdp   dps   0 PWL(0 0 16n 0 16.1n {vdd} 22n {vdd} 22.1n 0)
rdp   dps   dp 100
vdn   dns   0 PWL(0 0 24n 0 24.1n {vdd} 30n {vdd} 30.1n 0)
rdn   dns   dn 100
vselh selhs 0 PWL(0 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0)
rselh selhs selh 100
vsell sells 0 PWL(0 0 25n 0 25.1n {vdd} 29n {vdd} 29.1n 0)
rsell sells sell 100
xcdac node_p node_n vrefp vrefn vcm pre 0 selh sell sell sell sell sell sell sell
+ dp dn 0 0 b7 b6 b5 b4 b3 b2 b1 b0 vdd 0
+ welcs_cdac

* the comparator's own outputs stay apart from the CDAC's latch inputs,
* which the sources above drive
xcomparator node_p node_n 0 0 dpc dnc dhc vdd 0 welcs_comparator

* node wires, as the top level estimates them
cwp node_p 0 20f
cwn node_n 0 20f

* node reset and residue source, closed with zrst's timing; the
* ammeters count the charge put on the node and the charge read back
* residue of conversions 0 to 3: 0, 0, +step, -step differential
vprep prep 0 PWL(0 0.9 83.3328n 0.9 83.4328n 0.9 109.3743n 0.9 109.4743n 0.9 145.8324n 0.9 145.9324n 0.9 171.8739n 0.9 171.9739n 0.9 208.3320n 0.9 208.4320n {0.9+(1)*step/2} 234.3735n {0.9+(1)*step/2} 234.4735n 0.9 270.8316n 0.9 270.9316n {0.9+(-1)*step/2} 296.8731n {0.9+(-1)*step/2} 296.9731n 0.9 333.3312n 0.9 333.4312n 0.9 359.3727n 0.9 359.4727n 0.9)
vamp prep amp 0
xswnp amp nrstg node_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xswpp amp nrstgb node_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
vpren pren 0 PWL(0 0.9 83.3328n 0.9 83.4328n 0.9 109.3743n 0.9 109.4743n 0.9 145.8324n 0.9 145.9324n 0.9 171.8739n 0.9 171.9739n 0.9 208.3320n 0.9 208.4320n {0.9+(-1)*step/2} 234.3735n {0.9+(-1)*step/2} 234.4735n 0.9 270.8316n 0.9 270.9316n {0.9+(1)*step/2} 296.8731n {0.9+(1)*step/2} 296.9731n 0.9 333.3312n 0.9 333.4312n 0.9 359.3727n 0.9 359.4727n 0.9)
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

* ------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------
* Conversions 0 to 3 get residues 0, 0, +step and -step. In P0 to P4
* the node is held at vcm while the pairs written one and two
* conversions before are read, so the ammeters count the charge they
* return (rdN); in P4 to P8 they count the residue put on the node
* (qrN). Each run appends one row of these charges, the mean supply
* current and the least |Vds| - |Vdsat| of the conveyor's signal devices
* over P9 to P11 of conversions 2 and 3 to chargegain.txt, and
* meas/chargegain.py takes the gain, carry-over and headroom from them.
*
* Every capacitor stays on the node here, so the node reset also dumps
* through the ammeters what the transfer left on the node, and its tail
* reaches the next read. The carry-over therefore reads higher than in
* the channel, where the cells and the CDAC leave the node in P11.
* The headroom reads the schematic's device names, so it is left out
* where the configuration sets welcs_extracted (the drawn core's
* extraction renumbers the devices).
*
* The nominal schematic runs all eight codes, for the gain against code.
* A mismatch sample or the extracted core needs only the best code, so
* it runs a bisection for the first code whose gain reaches -1 (the
* trim legs only add output units, so the gain grows with the code):
* four runs or fewer, and the post script checks that the runs bracket
* the pick.
.csparam mismatch = {MC_MM_SWITCH}

.control
set num_threads=1
set devices = ( xmfpn.msky130_fd_pr__nfet_01v8_lvt xmfpp.msky130_fd_pr__pfet_01v8_lvt
+ xmtp.msky130_fd_pr__pfet_01v8 xmbp.msky130_fd_pr__nfet_01v8 xmcpp.msky130_fd_pr__pfet_01v8_lvt
+ xmcpn.msky130_fd_pr__nfet_01v8_lvt xmnpi.msky130_fd_pr__nfet_01v8 xmnpic.msky130_fd_pr__nfet_01v8_lvt
+ xmnpo.msky130_fd_pr__nfet_01v8 xmnpm.msky130_fd_pr__nfet_01v8 xmnpc.msky130_fd_pr__nfet_01v8_lvt
+ xmppi.msky130_fd_pr__pfet_01v8_lvt xmppic.msky130_fd_pr__pfet_01v8_lvt xmppo.msky130_fd_pr__pfet_01v8_lvt
+ xmppm.msky130_fd_pr__pfet_01v8_lvt xmppc.msky130_fd_pr__pfet_01v8_lvt xmfnn.msky130_fd_pr__nfet_01v8_lvt
+ xmfnp.msky130_fd_pr__pfet_01v8_lvt xmtn.msky130_fd_pr__pfet_01v8 xmbn.msky130_fd_pr__nfet_01v8
+ xmcnp.msky130_fd_pr__pfet_01v8_lvt xmcnn.msky130_fd_pr__nfet_01v8_lvt xmnni.msky130_fd_pr__nfet_01v8
+ xmnnic.msky130_fd_pr__nfet_01v8_lvt xmnno.msky130_fd_pr__nfet_01v8 xmnnm.msky130_fd_pr__nfet_01v8
+ xmnnc.msky130_fd_pr__nfet_01v8_lvt xmpni.msky130_fd_pr__pfet_01v8_lvt xmpnic.msky130_fd_pr__pfet_01v8_lvt
+ xmpno.msky130_fd_pr__pfet_01v8_lvt xmpnm.msky130_fd_pr__pfet_01v8_lvt xmpnc.msky130_fd_pr__pfet_01v8_lvt
+ xmrt.msky130_fd_pr__pfet_01v8_lvt xmrb.msky130_fd_pr__nfet_01v8_lvt )

* all codes, or a bisection over 0 to 8
let search = 0
if mismatch > 0.5
  let search = 1
end
if $?welcs_extracted
  let search = 1
end
let low = 0
let high = 8
let k = 0
if search > 0.5
  let k = 4
end

echo code rd2 rd3 rd4 qr1 qr2 idd margin > chargegain.txt
let going = 1
while going > 0.5
  alterparam code = $&k
  reset
  save i(vamp) i(vamn) i(vdd)
  if $?welcs_extracted = 0
    foreach device $devices
      save @m.xdut.xconveyor.{$device}[vds] @m.xdut.xconveyor.{$device}[vdsat]
    end
  end
  tran 0.2n 333.3312n

  let idiff = (i(vamp) - i(vamn)) / 2
  meas tran rd2 integ idiff from=187.2988n to=208.2320n
  meas tran rd3 integ idiff from=249.7984n to=270.7316n
  meas tran rd4 integ idiff from=312.2980n to=333.2312n
  meas tran qr1 integ idiff from=145.7324n to=169.1697n
  meas tran qr2 integ idiff from=208.2320n to=231.6694n
  meas tran iavg avg i(vdd) from=187.4988n to=249.9984n
  let idd = -iavg

  * least headroom, P9 to P11 of conversions 2 and 3
  let worst = 10
  if $?welcs_extracted = 0
    foreach device $devices
      let marg = abs(@m.xdut.xconveyor.{$device}[vds]) - abs(@m.xdut.xconveyor.{$device}[vdsat])
      meas tran mm min marg from=234.3735n to=244.7901n
      if mm < worst
        let worst = mm
      end
      meas tran mm min marg from=296.8731n to=307.2897n
      if mm < worst
        let worst = mm
      end
    end
  end
  if $?welcs_extracted = 0
    echo $&k $&rd2 $&rd3 $&rd4 $&qr1 $&qr2 $&idd $&worst >> chargegain.txt
  else
    echo $&k $&rd2 $&rd3 $&rd4 $&qr1 $&qr2 $&idd none >> chargegain.txt
  end

  * next code; the gain here only steers the bisection
  if search > 0.5
    let gain = (rd3 - rd2) / (qr2 - qr1)
    if gain <= -1
      let high = k
    else
      let low = k + 1
    end
    let k = floor((low + high) / 2)
    if low >= high
      let going = 0
    end
  else
    let k = k + 1
    if k > 7
      let going = 0
    end
  end
end
.endc

.end
