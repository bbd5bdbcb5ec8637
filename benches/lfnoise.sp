* loop-filter noise of the charge amplifier, referred to the converter input
* ------------------------------------------------------------------
* lfnoise.sp   Loop-filter noise estimate from .noise, in band
* ------------------------------------------------------------------

* ngspice has no periodic noise analysis, so this is an estimate. The
* clocked circuit is frozen in its transfer phase (P9 and P10): cin and
* the write switches of pair 0 closed, pair 1 read onto the node, the
* output reset and the CMFB reset open. The leaves are wired as in
* welcs_chargeamp, except that 1 GH inductors give the floating outputs
* and control nodes their DC level, which the resets set in the real
* circuit. They are open circuits at every frequency that matters.
*
* The deck writes the noise density of a1's plate difference and kT;
* meas/lfnoise.py weights the density by the float time of the outputs
* (P8 fall to P11 rise) and refers the residue charge to the input.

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
vcms  vcms  0  0.9 AC 1
rcm   vcms  vcm  10
ib    vdd   ibias  10u
xbias ibias vcm vbn vbp vrgn vrgp vcnm vcpm vcmn vcmp vdd 0 welcs_bias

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
* Charge amplifier leaves
* ------------------------------------------------------------------
* The halves are driven directly, with their switch gates at the levels
* of the transfer phase, so that the floating input gates can get their
* DC level from the replica through inductors.
xhp node_p xp ta z_n gnr gpr gnp gpp hi lo hi lo lo hi hi lo lo hi lo hi ctln ctlp vcm
+ vbn vbp vrgn vrgp vcnm vcpm vdd 0 welcs_conveyor_half
xhn node_n xn ta z_p gnr gpr gnn gpn hi lo hi lo lo hi hi lo lo hi lo hi ctln ctlp vcm
+ vbn vbp vrgn vrgp vcnm vcpm vdd 0 welcs_conveyor_half
xmrps gnr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 mult=1 m=1
xmrn  gnr gnr vcm vcm sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmrp  gpr gpr vcm vcm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
xmrns gpr vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1 m=1
lgnp  gnp   gnr   1G
lgpp  gpp   gpr   1G
lgnn  gnn   gnr   1G
lgpn  gpn   gpr   1G
xcmfb z_p z_n vcm cmfb park ctln ctlp vcmn vcmp vdd 0 welcs_cmfb
xresmem node_p node_n z_p z_n vcm w10 w11 r10 r11 s10 s11
+ w20 w21 w22 r20 r21 r22 s20 s21 s22 vdd 0 welcs_resmem

* thermometer: kT comes from the noise of two 1 kohm resistors in parallel
vkt   kta   0  0 AC 1
rkta  kta   kt  1k
rktb  kt    0   1k

* DC levels of the nodes that the resets set
lzp   z_p   vcm   1G
lzn   z_n   vcm   1G
lctn  ctln  vcmn  1G
lctp  ctlp  vcmp  1G

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(kt) vkt dec 1 1k 10k
setplot noise1
let kt = onoise_spectrum[0] / 4 / 500
echo lfnoise_kt $&kt
noise v(xresmem.a1_0_p, xresmem.a1_0_n) vcms dec 40 1k 20g
setplot noise3
let density = onoise_spectrum
wrdata lfnoise.txt density
.endc

.end
