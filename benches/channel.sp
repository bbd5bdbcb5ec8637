Welcs channel: four delayed channels, -6 dBFS tone, 20 conversions after the hold-off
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
.include benches/welcs_probes.spice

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

* ------------------------------------------------------------------
* Accuracy and run length
* ------------------------------------------------------------------

* Options checked against a reference run at reltol 1e-4 without bypass
* (make channel-reference records the comparison). Bypass stays off,
* because it moved codes by up to 2 LSB through the loop, and reltol 1e-3
* holds the node to a tenth of an LSB of the reference before every
* comparator edge, until a near tie goes the other way and the two runs
* follow different codes. abstol 1e-10 and vntol 1e-5 save about a tenth
* of the run and moved the node before 103 bit edges at tt by 0.01 LSB at
* most against the same deck without them.
.option klu method=trap bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-5

* Conversion 0 samples at 39 ns; valid first rises for conversion 4 and
* last for conversion 23, at 1.529 us. The run ends inside the last P11,
* so the switch order is timed over the first 19 conversions. A mismatch
* sample (MC_MM_SWITCH set) stops after conversion 11, at 0.785 us, since
* eight codes show its offset and gain error, which is all that its row
* needs.
.tran 1n {MC_MM_SWITCH > 0.5 ? 0.785u : 1.535u}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid)
+ v(clk) v(xdut.node_p) v(xdut.node_n) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) i(vvdd)
+ v($probe_write_a1_0_n) v($probe_write_a1_0_p) v($probe_write_a1_1_n) v($probe_write_a1_1_p)
+ v($probe_write_a2_0_n) v($probe_write_a2_0_p) v($probe_write_a2_1_n) v($probe_write_a2_1_p)
+ v($probe_write_a2_2_n) v($probe_write_a2_2_p)
+ v($probe_cin_n) v($probe_cin_p) v($probe_reset_n) v($probe_reset_p)
run
let node = v(xdut.node_p) - v(xdut.node_n)
let supply = -i(vvdd)
let write_a1_0_n = v($probe_write_a1_0_n)
let write_a1_0_p = v($probe_write_a1_0_p)
let write_a1_1_n = v($probe_write_a1_1_n)
let write_a1_1_p = v($probe_write_a1_1_p)
let write_a2_0_n = v($probe_write_a2_0_n)
let write_a2_0_p = v($probe_write_a2_0_p)
let write_a2_1_n = v($probe_write_a2_1_n)
let write_a2_1_p = v($probe_write_a2_1_p)
let write_a2_2_n = v($probe_write_a2_2_n)
let write_a2_2_p = v($probe_write_a2_2_p)
let cin_n = v($probe_cin_n)
let cin_p = v($probe_cin_p)
let reset_n = v($probe_reset_n)
let reset_p = v($probe_reset_p)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(valid) v(clk) node v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) supply
+ write_a1_0_n write_a1_0_p write_a1_1_n write_a1_1_p write_a2_0_n write_a2_0_p
+ write_a2_1_n write_a2_1_p write_a2_2_n write_a2_2_p cin_n cin_p reset_n reset_p
.endc
.end
