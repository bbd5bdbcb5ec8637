* phase margin of the charge amplifier's common-mode loop
* ------------------------------------------------------------------
* cmfb_loop.sp   Common-mode loop gain and phase margin
* ------------------------------------------------------------------

* The common-mode loop is closed in the transfer phase (P9 and P10),
* when the output reset and the CMFB reset are open, so the controls are
* held in that phase. The leaves are wired as in welcs_chargeamp, but
* the loop is broken at the conveyor outputs, where equal signals go
* into both sides so that only the common mode is driven. The loop gain
* comes from a voltage and a current injection at the break
* (Middlebrook): T = (Tv Ti - 1) / (Tv + Ti + 2). The 1 GH inductors
* give the floating outputs and control nodes the DC level that the
* resets set in the real circuit, and are open at every frequency that
* matters.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice

.param vdd=1.8
.param code=3

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vdd   vdd   0  {vdd}
vcms  vcms  0  0.9
rcm   vcms  vcm  10
ib    vdd   ibias  10u
xbias ibias vcm vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd 0 welcs_bias

* ------------------------------------------------------------------
* Controls held in the transfer phase, behind 100 ohm
* ------------------------------------------------------------------
vhi   hi    0  {vdd}
vlo   lo    0  0
vt0   t0s   0  {vdd*(code-2*floor(code/2))}
vt1   t1s   0  {vdd*(floor(code/2)-2*floor(code/4))}
vt2   t2s   0  {vdd*floor(code/4)}
rt0   t0s   trim0  100
rt1   t1s   trim1  100
rt2   t2s   trim2  100
rcin  hi    cin    100
rzrst lo    zrst   100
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
* Conversion node replica
* ------------------------------------------------------------------
xcmp0 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp1 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp2 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmp3 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn0 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn1 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn2 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcmn3 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1 m=1
xcdac node_p node_n sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1 MF=1 m=1
cwp   node_p 0 40f
cwn   node_n 0 40f

* ------------------------------------------------------------------
* Charge amplifier leaves, broken at the conveyor outputs
* ------------------------------------------------------------------
.param av=1
.param ai=0
xconveyor node_p node_n zo_p zo_n vcm trim0 trim1 trim2 cin zrst park ctln ctlp
+ vbn vbp vcnf vcpf vcnm vcpm vdd 0 welcs_conveyor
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

* voltage injection
ac dec 40 1k 100g
let tv = -v(zo_p) / v(z_p)

* current injection
alterparam av = 0
alterparam ai = 1
reset
ac dec 40 1k 100g
let ti = -i(vinjp) / (i(vinjp) + 1)

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when gain = 0 fall=1
meas ac pm find phase at=ugf
let dc = gain[0]
let margin = 180 + pm
let ugf_mhz = ugf / 1e6
echo loop_dc_db = $&dc
echo ugf_mhz = $&ugf_mhz
echo phase_margin_deg = $&margin
.endc

.end
