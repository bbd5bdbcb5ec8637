* comparator decision times at small inputs for the channel model
* ------------------------------------------------------------------
* model_comparator.sp   Comparator decisions for offset and window
* ------------------------------------------------------------------

* Eight instances see +/-1 mV, 100 uV, 10 uV and 1 uV, each through
* 200 Ohm on 1 pF a side as in the comparator bench. Their clock rises
* once, 0.5 ns into the run, and stays high for half a clock period.
* Run from the model bench's folder with the corner's header and cells.
.include header.spice
.include cells.spice

.param tclk  = 5.2083n
.param tedge = 0.1n

vdd   vdd   0  {vdd}
vhi   hi    0  {vdd}
vclk  clk0  0  PULSE(0 {vdd} 0.5n {tedge} {tedge} {tclk/2-tedge} 1u)
rclk  clk0  clk  200

vp0  p0  0  {0.9+(1m)/2}
vn0  n0  0  {0.9-(1m)/2}
vp1  p1  0  {0.9+(-1m)/2}
vn1  n1  0  {0.9-(-1m)/2}
vp2  p2  0  {0.9+(100u)/2}
vn2  n2  0  {0.9-(100u)/2}
vp3  p3  0  {0.9+(-100u)/2}
vn3  n3  0  {0.9-(-100u)/2}
vp4  p4  0  {0.9+(10u)/2}
vn4  n4  0  {0.9-(10u)/2}
vp5  p5  0  {0.9+(-10u)/2}
vn5  n5  0  {0.9-(-10u)/2}
vp6  p6  0  {0.9+(1u)/2}
vn6  n6  0  {0.9-(1u)/2}
vp7  p7  0  {0.9+(-1u)/2}
vn7  n7  0  {0.9-(-1u)/2}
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
xq0  q0  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm0  m0  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq1  q1  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm1  m1  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq2  q2  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm2  m2  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq3  q3  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm3  m3  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq4  q4  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm4  m4  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq5  q5  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm5  m5  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq6  q6  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm6  m6  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xq7  q7  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xm7  m7  0  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xc0  q0 m0 clk hi dp0 dn0 dh0 vdd 0 welcs_comparator
xc1  q1 m1 clk hi dp1 dn1 dh1 vdd 0 welcs_comparator
xc2  q2 m2 clk hi dp2 dn2 dh2 vdd 0 welcs_comparator
xc3  q3 m3 clk hi dp3 dn3 dh3 vdd 0 welcs_comparator
xc4  q4 m4 clk hi dp4 dn4 dh4 vdd 0 welcs_comparator
xc5  q5 m5 clk hi dp5 dn5 dh5 vdd 0 welcs_comparator
xc6  q6 m6 clk hi dp6 dn6 dh6 vdd 0 welcs_comparator
xc7  q7 m7 clk hi dp7 dn7 dh7 vdd 0 welcs_comparator

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xc0.xp) v(xc0.xn) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
tran 5p 3.3n
wrdata decisions.txt v(clk) v(vdd) v(xc0.xp) v(xc0.xn) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
.endc

.end
