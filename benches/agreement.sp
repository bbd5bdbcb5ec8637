Welcs channel against the model: four delayed channels, -6 dBFS tone, twelve conversions
* ------------------------------------------------------------------
* agreement.sp   Transistor channel beside the channel model
* ------------------------------------------------------------------

* Run from the agreement bench's folder, which holds the corner's header,
* the cells and copies of the SPICE levels and the stimulus.
.include header.spice
.include cells.spice
.include welcs_sampler.spice
.include welcs_chargeamp.spice
.include welcs_logic.spice
.include welcs_channel.spice
.include welcs_stimulus.spice

.param amp=0.4 tm=0 trimcode=4

vvdd vdd 0 {vdd}

* delays 0, 2, 1 and 3 (3 acts as 2), reset for 20 ns
xstim in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode ideal0 ideal1 ideal2 ideal3 vdd 0
+ welcs_stimulus fin=2.6e6 amp={amp} d0=0 d1=2 d2=1 d3=3 trimcode={trimcode} tm={tm} trst=20n

xdut in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode code0 code1 code2 code3 code4 code5 code6 code7 valid vdd 0
+ welcs_channel

ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f
ccode7 code7 0 10f
cvalid valid 0 10f

* The channel bench's options. Valid first rises for conversion 4, and
* conversion 11, the eighth valid one, is out by 0.785 us.
.option klu method=trap bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1n 0.785u

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(valid)
+ v(clk) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2) v(ideal0) v(ideal1) v(ideal2) v(ideal3)
+ v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1) v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1)
+ v(trim0) v(trim1) v(trim2)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(valid) v(clk) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2) v(ideal0) v(ideal1) v(ideal2) v(ideal3)
+ v(dsel0_0) v(dsel0_1) v(dsel1_0) v(dsel1_1) v(dsel2_0) v(dsel2_1) v(dsel3_0) v(dsel3_1)
+ v(trim0) v(trim1) v(trim2)
.endc
.end
