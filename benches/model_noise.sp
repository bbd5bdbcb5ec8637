* loop-filter noise of the channel model
* ------------------------------------------------------------------
* model_noise.sp   Loop-filter noise estimate for the model
* ------------------------------------------------------------------

* ngspice has no periodic noise analysis, so both noise figures are
* estimates. The charge amplifier is frozen in its transfer phase as in
* the loop-noise bench, and its a1 plate noise is weighted by
* 4 sin^2(pi f T), with T the 13.02 ns that z floats (P8 fall to P11 rise).
*
* Run from the model bench's folder with the corner's header and cells.
.include header.spice
.include cells.spice

.param code=3

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vdd   vdd   0  {vdd}
vcms  vcms  0  0.9 AC 1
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
* Charge amplifier leaves
* ------------------------------------------------------------------
xconveyor node_p node_n z_p z_n vcm trim0 trim1 trim2 cin zrst park ctln ctlp
+ vbn vbp vcnf vcpf vcnm vcpm vdd 0 welcs_conveyor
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

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* Newton must find the operating point itself. If it fails, ngspice
* falls back to a transient, in which the 1 GH inductors carry no current
* and leave z and the CMFB controls off their levels (z at 1.13 V at tt).
* Newton cycles on the conveyor's input half at tt and, at ss_cold, on
* the inner nodes of the residue memory's gate stacks, which float between
* two off devices and are held only by junction leakage at 0 C. A gmin of
* 1e-10 S holds those nodes, and the direct solve then takes up to some
* 250 iterations, so itl1 is raised as well.
.option gmin=1e-10 itl1=1000

.control
set num_threads=1
set sqrnoise

* a1 plate difference, weighted by the float time of z
noise v(xresmem.a1_0_p, xresmem.a1_0_n) vcms dec 40 1k 20g
setplot noise1
let f = frequency
let window = 4 * sin(pi * f * 13.0208e-9) ^ 2
let s = onoise_spectrum * window
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let mid = (s[1,n-1] + s[0,n-2]) / 2
let a1_var = mean(mid * df) * (n - 1)
echo a1_var = $&a1_var > noise.txt

.endc

.end
