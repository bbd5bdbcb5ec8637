* cdac_timing.sp   CDAC node reset and precharge switch order

* ------------------------------------------------------------------
* Kit and cells
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_cdac.spice

.param vdd   = 1.8
.param tclk  = 5.2083n
.param tedge = 0.1n

* ------------------------------------------------------------------
* Supplies, references and node load
* ------------------------------------------------------------------
vdd    vdd    0 {vdd}
vrefp  vrefp0 0 1.35
vrefn  vrefn0 0 0.45
vcm    vcm0   0 0.9
rrefp  vrefp0 vrefp 20
rrefn  vrefn0 vrefn 20
rcm    vcm0   vcm   20
xcnp   node_p 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcnn   node_n 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
* One conversion from P11 to P11: the node reset opens at 0.5 tclk, the
* precharge ends at the P0 rise (tclk), bit 7 is set in P1, and at the
* next P11 rise (5 tclk) the precharge and the node reset both start.
.param t0  = {tclk}
.param t11 = {5*tclk}
vpre   pre0  0 PWL(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t11} 0 {t11+tedge} {vdd})
vnrst  nrst0 0 PWL(0 {vdd} {tclk/2} {vdd} {tclk/2+tedge} 0 {t11} 0 {t11+tedge} {vdd}
+ {t11+tclk/2} {vdd} {t11+tclk/2+tedge} 0)
vsel   sel0  0 PWL(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd} {3*tclk} {vdd} {3*tclk+tedge} 0)
vdp    dp0   0 PWL(0 0 {2.2*tclk} 0 {2.2*tclk+tedge} {vdd} {2.5*tclk} {vdd} {2.5*tclk+tedge} 0)
vlow   low0  0 0
rpre   pre0  pre  200
rnrst  nrst0 nrst 200
rsel   sel0  sel7 200
rdp    dp0   dp   200
rlow   low0  low  200

xcdac node_p node_n vrefp vrefn vcm pre nrst sel7 low low low low low low low
+ dp low low low b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 welcs_cdac
cb7 b7 0 20f

* ------------------------------------------------------------------
* Gate delays from the control edges
* ------------------------------------------------------------------
.control
set num_threads=1
option klu
save v(vdd) v(pre) v(nrst) v(b7) v(xcdac.x7.ghb) v(xcdac.pcb) v(xcdac.pc) v(xcdac.nrstg) v(xcdac.nrstb)
tran 5p 30n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tset when v(b7)=$&half rise=1
meas tran tpre when v(pre)=$&half rise=1
meas tran tnrst when v(nrst)=$&half rise=1
meas tran tnrstoff when v(nrst)=$&half fall=2
meas tran tnoff when v(b7)=$&half fall=1
meas tran tpoff when v(xcdac.x7.ghb)=$&half rise=1 from=$&tpre
meas tran tpcb when v(xcdac.pcb)=$&half fall=1 from=$&tpre
meas tran tpc when v(xcdac.pc)=$&half rise=1 from=$&tpre
meas tran tgon when v(xcdac.nrstg)=$&half rise=1 from=$&tnrst
meas tran tbon when v(xcdac.nrstb)=$&half fall=1 from=$&tnrst
meas tran tgoff when v(xcdac.nrstg)=$&half fall=1 from=$&tnrstoff
meas tran tboff when v(xcdac.nrstb)=$&half rise=1 from=$&tnrstoff
* Delays in ns from the control edge to half the supply on each gate
let msb_nopen_ns = (tnoff - tpre)*1e9
let msb_popen_ns = (tpoff - tpre)*1e9
let precharge_pclose_ns = (tpcb - tpre)*1e9
let precharge_nclose_ns = (tpc - tpre)*1e9
let reset_nclose_ns = (tgon - tnrst)*1e9
let reset_pclose_ns = (tbon - tnrst)*1e9
let reset_nopen_ns = (tgoff - tnrstoff)*1e9
let reset_popen_ns = (tboff - tnrstoff)*1e9
echo msb_nopen_ns = $&msb_nopen_ns
echo msb_popen_ns = $&msb_popen_ns
echo precharge_pclose_ns = $&precharge_pclose_ns
echo precharge_nclose_ns = $&precharge_nclose_ns
echo reset_nclose_ns = $&reset_nclose_ns
echo reset_pclose_ns = $&reset_pclose_ns
echo reset_nopen_ns = $&reset_nopen_ns
echo reset_popen_ns = $&reset_popen_ns

* Break before make at the P11 rise: first precharge gate in, last MSB gate out
let first_in = tpcb
if tpc < tpcb
  let first_in = tpc
end
let last_out = tnoff
if tpoff > tnoff
  let last_out = tpoff
end
let precharge_gap_ns = (first_in - last_out)*1e9
echo precharge_gap_ns = $&precharge_gap_ns
.endc
.end
