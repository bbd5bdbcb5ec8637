* node capacitances, comparator noise and temperature for the channel model
* ------------------------------------------------------------------
* model_caps.sp   Node capacitances and comparator noise
* ------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the comparator's noise is an
* estimate. It is frozen at the start of its evaluation: tail on, the
* input pair's drains held 0.3 V below the supply through 10 kOhm, and
* the latch's outputs held at the supply so that its positive feedback
* is open. Its input-referred density is read later against the
* integration time from the comparator transient. kT comes from the
* noise of two 1 kOhm resistors in parallel.
*
* Run from the model bench's folder with the corner's header and cells.
.include header.spice
.include cells.spice

vdd   vdd   0  {vdd}
vhi   hi    0  {vdd}
vlo   lo    0  0

* Each side is driven by half of a differential 1 V, so a side's
* capacitance is |Im i| / (2 pi f 0.5).
vcmc  cmc   0  0.9
vrp   refp  0  1.35
vrn   refn  0  0.45

* one memory cell, read switches closed
vmip  mip   0  0.9
vmin  min   0  0.9
vmp   mnp   0  0.9 AC 0.5
vmn   mnn   0  0.9 AC 0.5 180
xmem  mip min mnp mnn lo hi vdd 0 welcs_memcell

* one capacitor unit
vcu   cua   0  0.9 AC 1
xcu   cua 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

* CDAC in precharge, node switches open
vdp   dap   0  0.9 AC 0.5
vdn   dan   0  0.9 AC 0.5 180
xdac  dap dan refp refn cmc hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ db7 db6 db5 db4 db3 db2 db1 db0 vdd 0 welcs_cdac

* residue memory reading a1 and a2, outputs held at vcm
vrsp  rsp   0  0.9 AC 0.5
vrsn  rsn   0  0.9 AC 0.5 180
xrsm  rsp rsn cmc cmc cmc lo lo hi lo lo lo lo lo lo hi lo lo lo lo lo vdd 0 welcs_resmem

* comparator input, clock low
vccp  ccp   0  0.9 AC 0.5
vccn  ccn   0  0.9 AC 0.5 180
xcc   ccp ccn lo lo ccdp ccdn vdd 0 welcs_comparator

* ------------------------------------------------------------------
* Comparator at the start of evaluation
* ------------------------------------------------------------------
vcnp  cnp   0  0.9 AC 1
vcnn  cnn   0  0.9
xcn   cnp cnn hi hi cndp cndn vdd 0 welcs_comparator
vcop  xcn.op  0  {vdd}
vcon  xcn.on  0  {vdd}
vcxh  cxh   0  {vdd-0.3}
rcxp  cxh   xcn.xp  10k
rcxn  cxh   xcn.xn  10k

* thermometer
vkt   kta   0  0 AC 1
rkta  kta   kt  1k
rktb  kt    0   1k

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_cell = abs(imag(i(vmp))) / w / 0.5
let c_unit = abs(imag(i(vcu))) / w
let c_cdac = abs(imag(i(vdp))) / w / 0.5
let c_res = abs(imag(i(vrsp))) / w / 0.5
let c_comp = abs(imag(i(vccp))) / w / 0.5
echo c_cell = $&c_cell > caps.txt
echo c_unit = $&c_unit >> caps.txt
echo c_cdac = $&c_cdac >> caps.txt
echo c_res = $&c_res >> caps.txt
echo c_comp = $&c_comp >> caps.txt

set sqrnoise
noise v(kt) vkt dec 1 1k 10k
setplot noise1
let kt = onoise_spectrum[0] / 4 / 500
echo kt = $&kt >> caps.txt

* comparator input-referred density, mean over 50 to 500 MHz
noise v(xcn.xp, xcn.xn) vcnp dec 20 10meg 1g
setplot noise3
let f = frequency
let inside = (f >= 50e6) * (f <= 500e6)
let comp_density = mean(inoise_spectrum * inside) / mean(inside)
echo comp_density = $&comp_density >> caps.txt

.endc

.end
