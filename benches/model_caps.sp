* node capacitances of the channel model
* ------------------------------------------------------------------
* model_caps.sp   Capacitances seen from the conversion node
* ------------------------------------------------------------------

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
xcc   ccp ccn lo lo ccdp ccdn ccdh vdd 0 welcs_comparator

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

.endc

.end
