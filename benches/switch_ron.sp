* switch_ron.sp   on-resistance of the switches that pass levels near vcm

* ------------------------------------------------------------------
* Kit and cells
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_memcell.spice
.include build/netlist/welcs_cdac.spice

.param vdd   = 1.8
.param tedge = 0.1n
.param itest = 2u
.csparam itest = {itest}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vdd    vdd    0 {vdd}
vrefp  vrefp0 0 1.35
vrefn  vrefn0 0 0.45
rrefp  vrefp0 vrefp 20
rrefn  vrefn0 vrefn 20
vcmref vcmr0  0 0.9
rcmref vcmr0  vcmr  20

* ------------------------------------------------------------------
* Swept level
* ------------------------------------------------------------------
* Thirteen levels from 0.45 V to 1.35 V, 4 ns each from 20 ns, so
* every hold capacitor has settled when a level is read.
vsweep sweep 0 PWL(0 0.45 23.9n 0.45 24n 0.525 27.9n 0.525 28n 0.6 31.9n 0.6 32n 0.675
+ 35.9n 0.675 36n 0.75 39.9n 0.75 40n 0.825 43.9n 0.825 44n 0.9 47.9n 0.9 48n 0.975
+ 51.9n 0.975 52n 1.05 55.9n 1.05 56n 1.125 59.9n 1.125 60n 1.2 63.9n 1.2 64n 1.275
+ 67.9n 1.275 68n 1.35 72n 1.35)

* ------------------------------------------------------------------
* Memory cell, write switch closed
* ------------------------------------------------------------------
vwrhi  hi0 0 {vdd}
vwrlo  lo0 0 0
rhi    hi0 hi 200
rlo    lo0 lo 200
rwin   sweep wsig 1
xwrite wsig wsig wnode wnode hi lo vdd 0 welcs_memcell
vwnode wnode 0 0.9
iwrite 0 xwrite.top_p {itest}

* ------------------------------------------------------------------
* Memory cell, read switch closed
* ------------------------------------------------------------------
rrin   sweep rsig 1
vrin   rin 0 0.9
xread  rin rin rsig rsig lo hi vdd 0 welcs_memcell
iread  0 xread.top_p {itest}

* ------------------------------------------------------------------
* CDAC, bit 7 latched high
* ------------------------------------------------------------------
* pre falls at 5 ns, sel7 rises at 8 ns and a dp pulse at 10 ns sets
* latch 7, which joins plate b to node_p and plate a to node_n.
vpre   pre0  0 PWL(0 {vdd} 5n {vdd} {5n+tedge} 0)
vsel   sel0  0 PWL(0 0 8n 0 {8n+tedge} {vdd})
vdp    dp0   0 PWL(0 0 10n 0 {10n+tedge} {vdd} 11n {vdd} {11n+tedge} 0)
rpre   pre0  pre  200
rsel   sel0  sel7 200
rdp    dp0   dp   200
rcn    sweep cnode_p 1
vcn    cnode_n 0 0.9
xnode  cnode_p cnode_n vrefp vrefn vcmr pre lo sel7 lo lo lo lo lo lo lo
+ dp lo lo lo c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 welcs_cdac
inode  0 xnode.pb7 {itest}

* ------------------------------------------------------------------
* CDAC, node reset closed
* ------------------------------------------------------------------
xreset rnode_p rnode_n vrefp vrefn sweep hi hi lo lo lo lo lo lo lo lo
+ lo lo lo lo r7 r6 r5 r4 r3 r2 r1 r0 vdd 0 welcs_cdac
ireset 0 rnode_p {itest}
vrn    rnode_n 0 0.9

* ------------------------------------------------------------------
* Drop across each switch at every level
* ------------------------------------------------------------------
.control
set num_threads=1
option klu
save v(sweep) v(wsig) v(rsig) v(cnode_p) v(rnode_p) v(xwrite.top_p) v(xread.top_p) v(xnode.pb7)
tran 20p 72n
let dwrite = v(xwrite.top_p) - v(wsig)
let dread  = v(xread.top_p) - v(rsig)
let dcdac  = v(xnode.pb7) - v(cnode_p)
let dreset = v(rnode_p) - v(sweep)
echo current_a $&itest > drops.txt
echo "level_v write_v read_v cdac_v reset_v" >> drops.txt
let n = 0
while n < 13
  let tread = 23.8e-9 + n*4e-9
  meas tran level find v(sweep) at=$&tread
  meas tran dw find dwrite at=$&tread
  meas tran dr find dread at=$&tread
  meas tran dc find dcdac at=$&tread
  meas tran dn find dreset at=$&tread
  echo $&level $&dw $&dr $&dc $&dn >> drops.txt
  let n = n + 1
end
.endc
.end
