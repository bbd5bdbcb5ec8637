* comparator.sp   comparator decision time at 1 mV and offset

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
* Decision: input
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
* Decision: control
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

xcomp inp inn clk en dp dn dh vdd 0 welcs_comparator
xcdac dnode_p dnode_n vrefp vrefn vcm pre nrst low low low low low low low low
+ dp dn low low b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 welcs_cdac

* ------------------------------------------------------------------
* Offset: sixteen instances
* ------------------------------------------------------------------
* Each instance has its own input, set between short runs by a
* bisection. Their clock stays low during the decision run and rises
* 0.5 ns into each offset run.
vclko  clko0  0 PULSE(0 {vdd} 0.5n {tedge} {tedge} 2u 4u)
veno   eno0   0 {vdd}
rclko  clko0  clko 200
reno   eno0   eno  200
.param cnode = 1p
vp0  p0  0 dc 0.9
vn0  n0  0 dc 0.9
vp1  p1  0 dc 0.9
vn1  n1  0 dc 0.9
vp2  p2  0 dc 0.9
vn2  n2  0 dc 0.9
vp3  p3  0 dc 0.9
vn3  n3  0 dc 0.9
vp4  p4  0 dc 0.9
vn4  n4  0 dc 0.9
vp5  p5  0 dc 0.9
vn5  n5  0 dc 0.9
vp6  p6  0 dc 0.9
vn6  n6  0 dc 0.9
vp7  p7  0 dc 0.9
vn7  n7  0 dc 0.9
vp8  p8  0 dc 0.9
vn8  n8  0 dc 0.9
vp9  p9  0 dc 0.9
vn9  n9  0 dc 0.9
vp10 p10 0 dc 0.9
vn10 n10 0 dc 0.9
vp11 p11 0 dc 0.9
vn11 n11 0 dc 0.9
vp12 p12 0 dc 0.9
vn12 n12 0 dc 0.9
vp13 p13 0 dc 0.9
vn13 n13 0 dc 0.9
vp14 p14 0 dc 0.9
vn14 n14 0 dc 0.9
vp15 p15 0 dc 0.9
vn15 n15 0 dc 0.9
* 200 Ohm into 1 pF a side, as the decision instance sees
rp0  p0  q0  200
rn0  n0  m0  200
rp1  p1  q1  200
rn1  n1  m1  200
rp2  p2  q2  200
rn2  n2  m2  200
rp3  p3  q3  200
rn3  n3  m3  200
rp4  p4  q4  200
rn4  n4  m4  200
rp5  p5  q5  200
rn5  n5  m5  200
rp6  p6  q6  200
rn6  n6  m6  200
rp7  p7  q7  200
rn7  n7  m7  200
rp8  p8  q8  200
rn8  n8  m8  200
rp9  p9  q9  200
rn9  n9  m9  200
rp10 p10 q10 200
rn10 n10 m10 200
rp11 p11 q11 200
rn11 n11 m11 200
rp12 p12 q12 200
rn12 n12 m12 200
rp13 p13 q13 200
rn13 n13 m13 200
rp14 p14 q14 200
rn14 n14 m14 200
rp15 p15 q15 200
rn15 n15 m15 200
cq0  q0  0 {cnode}
cm0  m0  0 {cnode}
cq1  q1  0 {cnode}
cm1  m1  0 {cnode}
cq2  q2  0 {cnode}
cm2  m2  0 {cnode}
cq3  q3  0 {cnode}
cm3  m3  0 {cnode}
cq4  q4  0 {cnode}
cm4  m4  0 {cnode}
cq5  q5  0 {cnode}
cm5  m5  0 {cnode}
cq6  q6  0 {cnode}
cm6  m6  0 {cnode}
cq7  q7  0 {cnode}
cm7  m7  0 {cnode}
cq8  q8  0 {cnode}
cm8  m8  0 {cnode}
cq9  q9  0 {cnode}
cm9  m9  0 {cnode}
cq10 q10 0 {cnode}
cm10 m10 0 {cnode}
cq11 q11 0 {cnode}
cm11 m11 0 {cnode}
cq12 q12 0 {cnode}
cm12 m12 0 {cnode}
cq13 q13 0 {cnode}
cm13 m13 0 {cnode}
cq14 q14 0 {cnode}
cm14 m14 0 {cnode}
cq15 q15 0 {cnode}
cm15 m15 0 {cnode}
xo0  q0  m0  clko eno dp0  dn0 dh0 vdd 0 welcs_comparator
xo1  q1  m1  clko eno dp1  dn1 dh1 vdd 0 welcs_comparator
xo2  q2  m2  clko eno dp2  dn2 dh2 vdd 0 welcs_comparator
xo3  q3  m3  clko eno dp3  dn3 dh3 vdd 0 welcs_comparator
xo4  q4  m4  clko eno dp4  dn4 dh4 vdd 0 welcs_comparator
xo5  q5  m5  clko eno dp5  dn5 dh5 vdd 0 welcs_comparator
xo6  q6  m6  clko eno dp6  dn6 dh6 vdd 0 welcs_comparator
xo7  q7  m7  clko eno dp7  dn7 dh7 vdd 0 welcs_comparator
xo8  q8  m8  clko eno dp8  dn8 dh8 vdd 0 welcs_comparator
xo9  q9  m9  clko eno dp9  dn9 dh9 vdd 0 welcs_comparator
xo10 q10 m10 clko eno dp10 dn10 dh10 vdd 0 welcs_comparator
xo11 q11 m11 clko eno dp11 dn11 dh11 vdd 0 welcs_comparator
xo12 q12 m12 clko eno dp12 dn12 dh12 vdd 0 welcs_comparator
xo13 q13 m13 clko eno dp13 dn13 dh13 vdd 0 welcs_comparator
xo14 q14 m14 clko eno dp14 dn14 dh14 vdd 0 welcs_comparator
xo15 q15 m15 clko eno dp15 dn15 dh15 vdd 0 welcs_comparator

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
* A corner run times the decisions; a mismatch sample only bisects the
* sixteen instances' trip points, since its one row is the offset.
.csparam mismatch = {MC_MM_SWITCH}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

if mismatch < 0.5
  echo corner > kind.txt
  save v(clk) v(dp) v(dn) v(dh) v(vdd)
  tran 5p 22n
  wrdata decision.txt v(clk) v(dp) v(dn) v(dh) v(vdd)
  destroy all
else
  echo sample > kind.txt

  * Vectors that the bisection keeps live in the constant plot, so each
  * run's plot is destroyed once read.
  let count = 16
  let low = vector(count)*0 - 8m
  let high = vector(count)*0 + 8m
  let middle = vector(count)*0
  let step = 0
  let k = 0

  * Bisection of each instance's trip point over +/-8 mV, nine steps
  save v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5)
  save v(dp6) v(dn6) v(dp7) v(dn7) v(dp8) v(dn8) v(dp9) v(dn9) v(dp10) v(dn10) v(dp11) v(dn11)
  save v(dp12) v(dn12) v(dp13) v(dn13) v(dp14) v(dn14) v(dp15) v(dn15)
  while step < 9
    let k = 0
    while k < count
      let middle[k] = (low[k] + high[k])/2
      alter vp$&k dc = 0.9 + middle[k]/2
      alter vn$&k dc = 0.9 - middle[k]/2
      let k = k + 1
    end
    tran 10p 2.4n
    let k = 0
    while k < count
      if v(dp$&k)[length(time) - 1] > v(dn$&k)[length(time) - 1]
        let high[k] = middle[k]
      else
        let low[k] = middle[k]
      end
      let k = k + 1
    end
    destroy all
    let step = step + 1
  end
  echo "instance trip_mv" > offsets.txt
  let k = 0
  while k < count
    let trip = (low[k] + high[k])*500
    echo $&k $&trip >> offsets.txt
    let k = k + 1
  end
end
.endc
.end
