Welcs channel: zero input in trim mode, 8 conversions after the hold-off, for the residue weights
* ------------------------------------------------------------------
* shaping.sp   Noise shaping of the channel on transistors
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

.param vdd=1.8 trimcode=4

* supply
vvdd vdd 0 {vdd}

* Trim mode makes the residue white, so that the two stored residues can
* be told apart in a short record.
xstim in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode ideal0 ideal1 ideal2 ideal3 vdd 0
+ welcs_stimulus fin=2.6e6 amp=0 d0=0 d1=2 d2=1 d3=3 trimcode={trimcode} tm=1 trst=20n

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

* options as the channel bench
.option klu method=trap bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-5

* Valid first rises for conversion 4 and last for conversion 11, at 0.779 us.
* Eight codes give the fit six rows for its three unknowns, and the trim-mode
* loop is linear enough that the fit leaves under 0.002 LSB rms.
.tran 1n 0.785u

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid)
+ v(clk) v(xdut.node_p) v(xdut.node_n) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) v(vrefp) v(vrefn)
run
let node = v(xdut.node_p) - v(xdut.node_n)
let reference = v(vrefp) - v(vrefn)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata shaping.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(valid) v(clk) node v(xdut.wr0) v(xdut.wr1) v(xdut.wr2)
+ v(ideal0) v(ideal1) v(ideal2) v(ideal3) v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1)
+ v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1) reference
.endc
.end
