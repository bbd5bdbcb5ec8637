* loop gains of the charge amplifier's common-mode and mirror loops
* ------------------------------------------------------------------
* cmfb_loop.sp   Common-mode and mirror loop gains, phase margins
* ------------------------------------------------------------------

* The loops are closed in the transfer phase (P9 and P10),
* when the output reset and the CMFB reset are open, so the controls are
* held in that phase. The leaves are wired as in welcs_chargeamp, but
* the loop is broken at the conveyor outputs, where equal signals go
* into both sides so that only the common mode is driven. The loop gain
* comes from a voltage and a current injection at the break
* (Middlebrook). Each active-input mirror's regulation loop is driven
* from its level (vrgp or vrgn), against which it holds its input node,
* so its loop gain is H / (1 - H) of that node's response H. The
* arithmetic is in meas/loopgain.py. The 1 GH inductors
* give the floating outputs and control nodes the DC level that the
* resets set in the real circuit, and are open at every frequency that
* matters.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice

.param vdd=1.8

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vdd   vdd   0  {vdd}
vcms  vcms  0  0.9
rcm   vcms  vcm  10
ib    vdd   ibias  10u
xbias ibias vcm vbn vbp vrgnb vrgpb vcnm vcpm vcmn vcmp vdd 0 welcs_bias
.param ap=0
.param an=0
vacp  vrgpb vrgp DC 0 AC {ap}
vacn  vrgnb vrgn DC 0 AC {an}

* ------------------------------------------------------------------
* Controls held in the transfer phase, behind 100 ohm
* ------------------------------------------------------------------
vhi   hi    0  {vdd}
vlo   lo    0  0
rcmfb lo    cmfb   100
rpark lo    park   100
rw10  hi    w10    100
rw11  lo    w11    100
rr10  lo    r10    100
rr11  hi    r11    100
rs10  lo    s10    100
rs11  lo    s11    100
rw20  hi    w20    100
rw21  lo    w21    100
rw22  lo    w22    100
rr20  lo    r20    100
rr21  hi    r21    100
rr22  lo    r22    100
rs20  lo    s20    100
rs21  lo    s21    100
rs22  hi    s22    100

* ------------------------------------------------------------------
* Conversion node load
* ------------------------------------------------------------------
xcmp  node_p 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
xcmn  node_n 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=288 m=288
xcdac node_p node_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128
cwp   node_p 0 40f
cwn   node_n 0 40f

* ------------------------------------------------------------------
* Charge amplifier leaves, broken at the conveyor outputs
* ------------------------------------------------------------------
.param av=1
.param ai=0
* The halves are driven directly, with their switch gates at the levels
* of the transfer phase, so that the floating input gates can get their
* DC level from the replica through inductors.
xhp node_p xp ta zo_n gnr gpr gnp gpp hi lo hi lo lo hi hi lo lo hi lo hi ctln ctlp vcm
+ vbn vbp vrgn vrgp vcnm vcpm vdd 0 welcs_conveyor_half
xhn node_n xn ta zo_p gnr gpr gnn gpn hi lo hi lo lo hi hi lo lo hi lo hi ctln ctlp vcm
+ vbn vbp vrgn vrgp vcnm vcpm vdd 0 welcs_conveyor_half
xmrps gnr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 mult=1 m=1
xmrn  gnr gnr vcm vcm sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmrp  gpr gpr vcm vcm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
xmrns gpr vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1 m=1
lgnp  gnp   gnr   1G
lgpp  gpp   gpr   1G
lgnn  gnn   gnr   1G
lgpn  gpn   gpr   1G
vinjp zo_p z_p DC 0 AC {av}
vinjn zo_n z_n DC 0 AC {av}
iinjp 0 z_p DC 0 AC {ai}
iinjn 0 z_n DC 0 AC {ai}
xcmfb z_p z_n vcm cmfb park ctln ctlp vcmn vcmp vdd 0 welcs_cmfb
xresmem node_p node_n z_p z_n vcm w10 w11 r10 r11 s10 s11
+ w20 w21 w22 r20 r21 r22 s20 s21 s22 vdd 0 welcs_resmem

* DC levels of the nodes that the resets set
lzp   z_p   vcm   1G
lzn   z_n   vcm   1G
lctn  ctln  vcmn  1G
lctp  ctlp  vcmp  1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* common mode, voltage injection
ac dec 40 1k 100g
let tv = -v(zo_p) / v(z_p)

* common mode, current injection
alterparam av = 0
alterparam ai = 1
reset
ac dec 40 1k 100g
let ti = -i(vinjp) / (i(vinjp) + 1)

* mirror loops, each closed around its regulation level
alterparam ai = 0
alterparam ap = 1
reset
ac dec 40 1k 100g
let hp = v(xhp.a) / v(vrgp)
alterparam ap = 0
alterparam an = 1
reset
ac dec 40 1k 100g
let hn = v(xhp.b) / v(vrgn)

let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ac2.ti)
let ti_im = imag(ac2.ti)
let hp_re = real(ac3.hp)
let hp_im = imag(ac3.hp)
let hn_re = real(hn)
let hn_im = imag(hn)
wrdata loopgain.txt tv_re tv_im ti_re ti_im hp_re hp_im hn_re hn_im
.endc

.end
