* ------------------------------------------------------------------
* welcs_stimulus.spice   Bench sources for the whole channel
* ------------------------------------------------------------------

* Four channels of one tone, each leading by its own delay so that the
* delay line realigns them; static pins, clock, reset and references.
* ideal0..ideal3 carry each channel's source before its impedance.

.subckt welcs_stimulus in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3
+ vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode ideal0 ideal1 ideal2 ideal3 vdd vss
+ params: fin=2.6e6 amp=0.4 phase0=20 d0=0 d1=2 d2=1 d3=3 trimcode=4 tm=0 trst=20n
+ rsrc=500

.param tclk=5.2083333n tconv={12*tclk}
.param delay0={min(d0,2)} delay1={min(d1,2)} delay2={min(d2,2)} delay3={min(d3,2)}

* channel sources: 500 ohm behind each input, edges of the tone itself
vsp0 sp0 vss dc 0.9 sin(0.9 {amp/2} {fin} 0 0 {phase0+360*fin*delay0*tconv})
vsn0 sn0 vss dc 0.9 sin(0.9 {-amp/2} {fin} 0 0 {phase0+360*fin*delay0*tconv})
vsp1 sp1 vss dc 0.9 sin(0.9 {amp/2} {fin} 0 0 {phase0+360*fin*delay1*tconv})
vsn1 sn1 vss dc 0.9 sin(0.9 {-amp/2} {fin} 0 0 {phase0+360*fin*delay1*tconv})
vsp2 sp2 vss dc 0.9 sin(0.9 {amp/2} {fin} 0 0 {phase0+360*fin*delay2*tconv})
vsn2 sn2 vss dc 0.9 sin(0.9 {-amp/2} {fin} 0 0 {phase0+360*fin*delay2*tconv})
vsp3 sp3 vss dc 0.9 sin(0.9 {amp/2} {fin} 0 0 {phase0+360*fin*delay3*tconv})
vsn3 sn3 vss dc 0.9 sin(0.9 {-amp/2} {fin} 0 0 {phase0+360*fin*delay3*tconv})
rsp0 sp0 in_p0 {rsrc}
rsn0 sn0 in_n0 {rsrc}
rsp1 sp1 in_p1 {rsrc}
rsn1 sn1 in_n1 {rsrc}
rsp2 sp2 in_p2 {rsrc}
rsn2 sn2 in_n2 {rsrc}
rsp3 sp3 in_p3 {rsrc}
rsn3 sn3 in_n3 {rsrc}
eideal0 ideal0 vss sp0 sn0 1
eideal1 ideal1 vss sp1 sn1 1
eideal2 ideal2 vss sp2 sn2 1
eideal3 ideal3 vss sp3 sn3 1

* references and bias current
vvcm vcm_s vss dc 0.9
rvcm vcm_s vcm 10
vvrefp vrefp_s vss dc 1.35
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s vss dc 0.45
rvrefn vrefn_s vrefn 10
ibias vdd ibias dc 10u

* 192 MHz clock, 100 ps edges behind 50 ohm
vclk clk_s vss pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50

* reset released at trst
vrst rst_s vss pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_s rst_n 1k

* static pins
vd0_0 d0_0s vss dc {vdd*(d0-2*floor(d0/2))}
vd0_1 d0_1s vss dc {vdd*floor(d0/2)}
vd1_0 d1_0s vss dc {vdd*(d1-2*floor(d1/2))}
vd1_1 d1_1s vss dc {vdd*floor(d1/2)}
vd2_0 d2_0s vss dc {vdd*(d2-2*floor(d2/2))}
vd2_1 d2_1s vss dc {vdd*floor(d2/2)}
vd3_0 d3_0s vss dc {vdd*(d3-2*floor(d3/2))}
vd3_1 d3_1s vss dc {vdd*floor(d3/2)}
rd0_0 d0_0s dsel0_0 1k
rd0_1 d0_1s dsel0_1 1k
rd1_0 d1_0s dsel1_0 1k
rd1_1 d1_1s dsel1_1 1k
rd2_0 d2_0s dsel2_0 1k
rd2_1 d2_1s dsel2_1 1k
rd3_0 d3_0s dsel3_0 1k
rd3_1 d3_1s dsel3_1 1k
vt0 t0s vss dc {vdd*(trimcode-2*floor(trimcode/2))}
vt1 t1s vss dc {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 t2s vss dc {vdd*floor(trimcode/4)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
vtm tms vss dc {vdd*tm}
rtm tms tmode 1k
.ends welcs_stimulus
