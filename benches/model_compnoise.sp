* comparator noise and temperature for the channel model
* ------------------------------------------------------------------
* model_compnoise.sp   Comparator noise estimate and kT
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

* ------------------------------------------------------------------
* Comparator at the start of evaluation
* ------------------------------------------------------------------
vcnp  cnp   0  0.9 AC 1
vcnn  cnn   0  0.9
xcn   cnp cnn hi hi cndp cndn cndh vdd 0 welcs_comparator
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
set sqrnoise
noise v(kt) vkt dec 1 1k 10k
setplot noise1
let kt = onoise_spectrum[0] / 4 / 500
echo kt = $&kt > compnoise.txt

* comparator input-referred density, mean over 50 to 500 MHz
noise v(xcn.xp, xcn.xn) vcnp dec 20 10meg 1g
setplot noise3
let f = frequency
let inside = (f >= 50e6) * (f <= 500e6)
let comp_density = mean(inoise_spectrum * inside) / mean(inside)
echo comp_density = $&comp_density >> compnoise.txt

.endc

.end
