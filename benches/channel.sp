Welcs channel: four delayed channels, -6 dBFS tone, 32 conversions
* ------------------------------------------------------------------
* channel.sp   Whole channel converting on transistors
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/welcs_memcell.spice
.include build/netlist/welcs_cdac.spice
.include build/netlist/welcs_comparator.spice
.include build/netlist/welcs_conveyor.spice
.include build/netlist/welcs_cmfb.spice
.include build/netlist/welcs_resmem.spice
.include build/netlist/welcs_bias.spice
.include spice/welcs_sampler.spice
.include spice/welcs_chargeamp.spice
.include spice/welcs_logic.spice
.include spice/welcs_channel.spice
.include benches/welcs_stimulus.spice

.param vdd=1.8 amp=0.4 tm=0 trimcode=4

* supply
vvdd vdd 0 {vdd}

* Delays 0, 2, 1 and 3 (3 acts as 2); reset for 20 ns.
xstim in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode ideal0 ideal1 ideal2 ideal3 vdd 0
+ welcs_stimulus fin=2.6e6 amp={amp} d0=0 d1=2 d2=1 d3=3 trimcode={trimcode} tm={tm} trst=20n

xdut in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode code0 code1 code2 code3 code4 code5 code6 code7 valid vdd 0
+ welcs_channel

* the code outputs drive the next stage's inputs, about 10 fF each
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f
ccode7 code7 0 10f
cvalid valid 0 10f

* Trapezoidal integration with device bypass at a relative tolerance of
* 2e-3 halves the run time. Against the default tolerances, over the first
* nine valid codes at tt, the codes differed by up to 2 LSB, because the
* error-feedback loop carries any change in a residue into later codes, and
* the rms code error was 0.77 LSB here against 0.64 LSB there.
.option method=trap bypass=1 reltol=2e-3
.tran 1n 2.3u

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid)
+ v(clk) v(xdut.node_p) v(xdut.node_n) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) i(vvdd)
run
let node = v(xdut.node_p) - v(xdut.node_n)
let supply = -i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(valid) v(clk) node v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) supply
.endc
.end
