Welcs power: analog supply over four conversions at -6 dBFS
* ------------------------------------------------------------------
* power.sp   Analog supply power of the whole channel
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

.param vdd=1.8
.param tclk=5.2083333n tconv={12*tclk}
.option klu method=trap bypass=1 reltol=2e-3

vvdd vdd 0 {vdd}

xstim in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode ideal0 ideal1 ideal2 ideal3 vdd 0
+ welcs_stimulus fin=2.6e6 amp=0.4 d0=0 d1=2 d2=1 d3=3 trimcode=4 tm=0 trst=20n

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

* Four whole conversions after the first three, which the reset still shapes.
.tran 1n {8*tconv}
.meas tran supply_avg avg i(vvdd) from={4*tconv} to={8*tconv}
.meas tran analog_mw param='-supply_avg*vdd*1e3'
.end
