* cdac_charge.sp   charge that each CDAC bit delivers to the node

* ------------------------------------------------------------------
* Kit and cells
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_cdac.spice

.param vdd   = 1.8
.param tclk  = 5.2083n
.param tedge = 0.1n
.param tpre  = 10n

* ------------------------------------------------------------------
* Supplies, references and nodes
* ------------------------------------------------------------------
* Both nodes are held at vcm, so each bit's charge is read from the
* source currents without charge sharing.
vdd    vdd    0 {vdd}
vrefp  vrefp  0 1.35
vrefn  vrefn  0 0.45
vcm    vcm    0 0.9
vnodep node_p 0 0.9
vnoden node_n 0 0.9

* ------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------
* Precharge until tpre, then bit 7 down to bit 0, one a clock period,
* each set high by dp 1 ns into its phase.
vpre   pre   0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)
vnrst  nrst  0 0
vdp    dp    0 PULSE(0 {vdd} {tpre+tclk+1n} {tedge} {tedge} 1n {tclk})
vdn    dn    0 0
vtmode tmode 0 0
vtbit  tbit  0 0
vsel7  sel7  0 PULSE(0 {vdd} {tpre+1*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel6  sel6  0 PULSE(0 {vdd} {tpre+2*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel5  sel5  0 PULSE(0 {vdd} {tpre+3*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel4  sel4  0 PULSE(0 {vdd} {tpre+4*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel3  sel3  0 PULSE(0 {vdd} {tpre+5*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel2  sel2  0 PULSE(0 {vdd} {tpre+6*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel1  sel1  0 PULSE(0 {vdd} {tpre+7*tclk} {tedge} {tedge} {tclk-tedge} 1)
vsel0  sel0  0 PULSE(0 {vdd} {tpre+8*tclk} {tedge} {tedge} {tclk-tedge} 1)

xcdac node_p node_n vrefp vrefn vcm pre nrst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ dp dn tmode tbit b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 welcs_cdac

* ------------------------------------------------------------------
* Run and charge of each bit
* ------------------------------------------------------------------
* Charge is half the differential charge into the nodes over the bit's
* phase, in fC.
.control
set num_threads=1
option klu
save i(vnodep) i(vnoden)
tran 0.05n 58n
let tclk = 5.2083e-9
let charge = (integ(i(vnodep)) - integ(i(vnoden)))/2
let n = 7
while n >= 0
  let t1 = 10e-9 + (8 - n)*tclk + 0.5e-9
  let t2 = t1 + tclk
  meas tran qstart find charge at=$&t1
  meas tran qend find charge at=$&t2
  let q = abs(qend - qstart)*1e15
  echo charge_fc_bit$&n = $&q
  let n = n - 1
end
.endc
.end
