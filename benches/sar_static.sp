* sar_static.sp   SAR bit loop over static inputs and trim mode

* ------------------------------------------------------------------
* Kit and cells
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_memcell.spice
.include build/netlist/welcs_cdac.spice
.include build/netlist/welcs_comparator.spice
.include spice/welcs_sampler.spice

.param vdd   = 1.8
.param tclk  = 5.2083n
.param tconv = {12*tclk}
.param tbeg  = {2*tclk}
.param tedge = 0.1n
.param lsb   = 6.25m

* Inputs in LSB: both ends, mid-scale from either side, and two trim-mode
* conversions (6 and 7) whose forced bit opposes the honest LSB decision.
.param x0 = -126.6
.param x1 = -63.7
.param x2 = -0.6
.param x3 = 0.4
.param x4 = 64.3
.param x5 = 126.6
.param x6 = 0.3
.param x7 = -0.3
.csparam xin0 = {x0}
.csparam xin1 = {x1}
.csparam xin2 = {x2}
.csparam xin3 = {x3}
.csparam xin4 = {x4}
.csparam xin5 = {x5}
.csparam xin6 = {x6}
.csparam xin7 = {x7}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vdd    vdd    0 {vdd}
vrefp  vrefp0 0 1.35
vrefn  vrefn0 0 0.45
vcm    vcm0   0 0.9
rrefp  vrefp0 vrefp 20
rrefn  vrefn0 vrefn 20
rcm    vcm0   vcm   20

* ------------------------------------------------------------------
* Channel inputs
* ------------------------------------------------------------------
* Each input steps in the middle of a conversion, away from the write
* window of the cell that samples the next one.
.param s1 = {tbeg + 4*tclk}
.param s2 = {tbeg + tconv + 4*tclk}
.param s3 = {tbeg + 2*tconv + 4*tclk}
.param s4 = {tbeg + 3*tconv + 4*tclk}
.param s5 = {tbeg + 4*tconv + 4*tclk}
.param s6 = {tbeg + 5*tconv + 4*tclk}
.param s7 = {tbeg + 6*tconv + 4*tclk}
vinp inp0 0 PWL(0 {0.9+x0*lsb/2} {s1} {0.9+x0*lsb/2} {s1+1n} {0.9+x1*lsb/2}
+ {s2} {0.9+x1*lsb/2} {s2+1n} {0.9+x2*lsb/2} {s3} {0.9+x2*lsb/2} {s3+1n} {0.9+x3*lsb/2}
+ {s4} {0.9+x3*lsb/2} {s4+1n} {0.9+x4*lsb/2} {s5} {0.9+x4*lsb/2} {s5+1n} {0.9+x5*lsb/2}
+ {s6} {0.9+x5*lsb/2} {s6+1n} {0.9+x6*lsb/2} {s7} {0.9+x6*lsb/2} {s7+1n} {0.9+x7*lsb/2})
vinn inn0 0 PWL(0 {0.9-x0*lsb/2} {s1} {0.9-x0*lsb/2} {s1+1n} {0.9-x1*lsb/2}
+ {s2} {0.9-x1*lsb/2} {s2+1n} {0.9-x2*lsb/2} {s3} {0.9-x2*lsb/2} {s3+1n} {0.9-x3*lsb/2}
+ {s4} {0.9-x3*lsb/2} {s4+1n} {0.9-x4*lsb/2} {s5} {0.9-x4*lsb/2} {s5+1n} {0.9-x5*lsb/2}
+ {s6} {0.9-x5*lsb/2} {s6+1n} {0.9-x6*lsb/2} {s7} {0.9-x6*lsb/2} {s7+1n} {0.9-x7*lsb/2})
rinp0 inp0 in_p0 200
rinn0 inn0 in_n0 200
rinp1 inp0 in_p1 200
rinn1 inn0 in_n1 200
rinp2 inp0 in_p2 200
rinn2 inn0 in_n2 200
rinp3 inp0 in_p3 200
rinn3 inn0 in_n3 200

* ------------------------------------------------------------------
* Control timing
* ------------------------------------------------------------------
* Conversion n starts (P0 rise) at tbeg + n*tconv. Every channel has
* delay 0, so cell j of each channel is written and read in conversion j.
vclk   clk0   0 PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
ven    en0    0 PULSE(0 {vdd} {tbeg+tclk/2} {tedge} {tedge} {8*tclk-tedge} {tconv})
vpre   pre0   0 PULSE({vdd} 0 {tbeg} {tedge} {tedge} {11*tclk-tedge} {tconv})
vnrst  nrst0  0 PULSE({vdd} 0 {tbeg-tclk/2} {tedge} {tedge} {11.5*tclk-tedge} {tconv})
vsel7  sel70  0 PULSE(0 {vdd} {tbeg+1*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel6  sel60  0 PULSE(0 {vdd} {tbeg+2*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel5  sel50  0 PULSE(0 {vdd} {tbeg+3*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel4  sel40  0 PULSE(0 {vdd} {tbeg+4*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel3  sel30  0 PULSE(0 {vdd} {tbeg+5*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel2  sel20  0 PULSE(0 {vdd} {tbeg+6*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel1  sel10  0 PULSE(0 {vdd} {tbeg+7*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vsel0  sel00  0 PULSE(0 {vdd} {tbeg+8*tclk} {tedge} {tedge} {tclk-tedge} {tconv})
vwr0   wra0   0 PULSE(0 {vdd} {tbeg-tclk} {tedge} {tedge} {tclk-tedge} {3*tconv})
vwr1   wrb0   0 PULSE(0 {vdd} {tbeg+tconv-tclk} {tedge} {tedge} {tclk-tedge} {3*tconv})
vwr2   wrc0   0 PULSE(0 {vdd} {tbeg+2*tconv-tclk} {tedge} {tedge} {tclk-tedge} {3*tconv})
vrd0   rda0   0 PULSE(0 {vdd} {tbeg} {tedge} {tedge} {11*tclk-tedge} {3*tconv})
vrd1   rdb0   0 PULSE(0 {vdd} {tbeg+tconv} {tedge} {tedge} {11*tclk-tedge} {3*tconv})
vrd2   rdc0   0 PULSE(0 {vdd} {tbeg+2*tconv} {tedge} {tedge} {11*tclk-tedge} {3*tconv})

* Trim mode from the P0 rise of conversion 6 on. The forced bit is the
* opposite of the honest LSB decision: +0.3 LSB decides bit 0 low (code
* 128) and -0.3 LSB decides it high (code 127), so tbit is 1 then 0.
.param t6 = {tbeg + 6*tconv}
.param t7 = {tbeg + 7*tconv}
vtmode tmode0 0 PWL(0 0 {t6} 0 {t6+tedge} {vdd})
vtbit  tbit0  0 PWL(0 0 {t6} 0 {t6+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)

* Logic output impedance
rclk   clk0   clk   200
ren    en0    en    200
rpre   pre0   pre   200
rnrst  nrst0  nrst  200
rsel7  sel70  sel7  200
rsel6  sel60  sel6  200
rsel5  sel50  sel5  200
rsel4  sel40  sel4  200
rsel3  sel30  sel3  200
rsel2  sel20  sel2  200
rsel1  sel10  sel1  200
rsel0  sel00  sel0  200
rtmode tmode0 tmode 200
rtbit  tbit0  tbit  200
rwr0   wra0   wr0   200
rwr3   wra0   wr3   200
rwr6   wra0   wr6   200
rwr9   wra0   wr9   200
rwr1   wrb0   wr1   200
rwr4   wrb0   wr4   200
rwr7   wrb0   wr7   200
rwr10  wrb0   wr10  200
rwr2   wrc0   wr2   200
rwr5   wrc0   wr5   200
rwr8   wrc0   wr8   200
rwr11  wrc0   wr11  200
rrd0   rda0   rd0   200
rrd3   rda0   rd3   200
rrd6   rda0   rd6   200
rrd9   rda0   rd9   200
rrd1   rdb0   rd1   200
rrd4   rdb0   rd4   200
rrd7   rdb0   rd7   200
rrd10  rdb0   rd10  200
rrd2   rdc0   rd2   200
rrd5   rdc0   rd5   200
rrd8   rdc0   rd8   200
rrd11  rdc0   rd11  200

* ------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------
xsampler in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 node_p node_n
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 vdd 0 welcs_sampler
xcdac node_p node_n vrefp vrefn vcm pre nrst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ dp dn tmode tbit b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 welcs_cdac
xcomp node_p node_n clk en dp dn dh vdd 0 welcs_comparator

* Residue capacitors being read, two of 133 fF a side, reset with the node
xresp node_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 MF=1
xresn node_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 MF=1

* Logic input replicas on the code bits
xlp7 0 b7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln7 0 b7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp6 0 b6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln6 0 b6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp5 0 b5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln5 0 b5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp4 0 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln4 0 b4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp3 0 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln3 0 b3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp2 0 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln2 0 b2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp1 0 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln1 0 b1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp0 0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
xln0 0 b0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------
* Run and bit levels at each read instant (P9 rise)
* ------------------------------------------------------------------
.control
set num_threads=1
option klu
save v(vdd) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(tmode) v(tbit)
tran 0.2n 510n
let tclk = 5.2083e-9
echo "conversion input vdd tmode tbit b7 b6 b5 b4 b3 b2 b1 b0" > conversions.txt
let n = 0
while n < 8
  let tread = (2 + 12*n + 9)*tclk
  let xn = xin$&n
  meas tran supply find v(vdd) at=$&tread
  meas tran mode find v(tmode) at=$&tread
  meas tran forced find v(tbit) at=$&tread
  meas tran l7 find v(b7) at=$&tread
  meas tran l6 find v(b6) at=$&tread
  meas tran l5 find v(b5) at=$&tread
  meas tran l4 find v(b4) at=$&tread
  meas tran l3 find v(b3) at=$&tread
  meas tran l2 find v(b2) at=$&tread
  meas tran l1 find v(b1) at=$&tread
  meas tran l0 find v(b0) at=$&tread
  echo $&n $&xn $&supply $&mode $&forced $&l7 $&l6 $&l5 $&l4 $&l3 $&l2 $&l1 $&l0 >> conversions.txt
  let n = n + 1
end
.endc
.end
