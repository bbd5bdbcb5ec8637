* comparator.sp   comparator decision time at 1 mV

* ------------------------------------------------------------------
* Kit and cells
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_cdac.spice
.include build/netlist/welcs_comparator.spice

.param vdd   = 1.8
.param tclk  = 5.2083n
.param tedge = 0.1n
.param vin   = 1m

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vdd    vdd    0 {vdd}
vrefp  vrefp0 0 1.35
vrefn  vrefn0 0 0.45
vcm    vcm0   0 0.9
rrefp  vrefp0 vrefp 20
rrefn  vrefn0 vrefn 20
rcm    vcm0   vcm   20

* ------------------------------------------------------------------
* Input
* ------------------------------------------------------------------
* The sign alternates in each low half of the clock, so every decision
* follows one of the other sign. Each side sits on a 1 pF replica of
* the conversion node, so kickback lands on a realistic capacitance.
.param t1 = {1.5*tclk}
.param t2 = {2.5*tclk}
.param t3 = {3.5*tclk}
vinp inp0 0 PWL(0 {0.9+vin/2} {t1} {0.9+vin/2} {t1+tedge} {0.9-vin/2}
+ {t2} {0.9-vin/2} {t2+tedge} {0.9+vin/2} {t3} {0.9+vin/2} {t3+tedge} {0.9-vin/2})
vinn inn0 0 PWL(0 {0.9-vin/2} {t1} {0.9-vin/2} {t1+tedge} {0.9+vin/2}
+ {t2} {0.9+vin/2} {t2+tedge} {0.9-vin/2} {t3} {0.9-vin/2} {t3+tedge} {0.9+vin/2})
rinp inp0 inp 200
rinn inn0 inn 200
xcnp  inp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcnn  inn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
* en rises at the first clock fall, so the gated clock starts at the
* second clock rise.
vclk   clk0   0 PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
ven    en0    0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} 1u 2u)
rclk   clk0   clk  200
ren    en0    en   200

* CDAC held in precharge with its node at vcm, so dp and dn see the
* eight latch inputs and nothing changes the comparator input.
vpre   pre0   0 {vdd}
vnrst  nrst0  0 {vdd}
vlow   low0   0 0
rpre   pre0   pre   200
rnrst  nrst0  nrst  200
rlow   low0   low   200
xcnodep dnode_p 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcnoden dnode_n 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------
xcomp inp inn clk en dp dn vdd 0 welcs_comparator
xcdac dnode_p dnode_n vrefp vrefn vcm pre nrst low low low low low low low low
+ dp dn low low b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 welcs_cdac

* ------------------------------------------------------------------
* Decision time
* ------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(dp) v(dn) v(vdd)
tran 5p 22n
meas tran supply find v(vdd) at=1n
let half = supply/2
* negative after positive, at the third clock rise
meas tran tclk_neg when v(clk)=$&half rise=3
meas tran tdn when v(dn)=$&half rise=1 from=$&tclk_neg
* positive after negative, at the fourth clock rise
meas tran tclk_pos when v(clk)=$&half rise=4
meas tran tdp when v(dp)=$&half rise=1 from=$&tclk_pos
let neg = (tdn - tclk_neg)*1e9
let pos = (tdp - tclk_pos)*1e9
echo decision_neg_ns = $&neg
echo decision_pos_ns = $&pos
if pos > neg
  let worst = pos
else
  let worst = neg
end
echo decision_ns = $&worst
.endc
.end
