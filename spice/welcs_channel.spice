* ------------------------------------------------------------------
* welcs_channel.spice   Welcs macro top: blocks and logic
* ------------------------------------------------------------------

.subckt welcs_channel in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3
+ vcm vrefp vrefn ibias clk rst_n
+ dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1
+ trim0 trim1 trim2 tmode
+ code0 code1 code2 code3 code4 code5 code6 code7 valid vdd vss

* logic
xlogic clk rst_n dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1 dsel3_0 dsel3_1 tmode
+ b0 b1 b2 b3 b4 b5 b6 b7 dh
+ code0 code1 code2 code3 code4 code5 code6 code7 valid
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+ pre nrst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tbit cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2
+ welcs_logic

* delay-line sampler
xsampler in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 node_p node_n
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 vdd vss
+ welcs_sampler

* CDAC and comparator
xcdac node_p node_n vrefp vrefn vcm pre nrst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ dp dn tmode tbit b7 b6 b5 b4 b3 b2 b1 b0 vdd vss
+ welcs_cdac
xcomparator node_p node_n clk en dp dn dh vdd vss welcs_comparator

* charge amplifier and bias
xchargeamp node_p node_n vcm trim0 trim1 trim2 cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2
+ vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd vss
+ welcs_chargeamp
xbias ibias vcm vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd vss welcs_bias

* top-level wire estimates
* The node runs across the sampler, CDAC, comparator and charge amplifier,
* about 150 um a side on metal 2 at 0.13 fF/um.
cw_node_p node_p vss 20f
cw_node_n node_n vss 20f
* Control lines from the logic, about 100 um each (the flow's 20 fF port load).
cw_wr0 wr0 vss 20f
cw_wr1 wr1 vss 20f
cw_wr2 wr2 vss 20f
cw_wr3 wr3 vss 20f
cw_wr4 wr4 vss 20f
cw_wr5 wr5 vss 20f
cw_wr6 wr6 vss 20f
cw_wr7 wr7 vss 20f
cw_wr8 wr8 vss 20f
cw_wr9 wr9 vss 20f
cw_wr10 wr10 vss 20f
cw_wr11 wr11 vss 20f
cw_rd0 rd0 vss 20f
cw_rd1 rd1 vss 20f
cw_rd2 rd2 vss 20f
cw_rd3 rd3 vss 20f
cw_rd4 rd4 vss 20f
cw_rd5 rd5 vss 20f
cw_rd6 rd6 vss 20f
cw_rd7 rd7 vss 20f
cw_rd8 rd8 vss 20f
cw_rd9 rd9 vss 20f
cw_rd10 rd10 vss 20f
cw_rd11 rd11 vss 20f
cw_pre pre vss 20f
cw_nrst nrst vss 20f
cw_sel0 sel0 vss 20f
cw_sel1 sel1 vss 20f
cw_sel2 sel2 vss 20f
cw_sel3 sel3 vss 20f
cw_sel4 sel4 vss 20f
cw_sel5 sel5 vss 20f
cw_sel6 sel6 vss 20f
cw_sel7 sel7 vss 20f
cw_en en vss 20f
cw_tbit tbit vss 20f
cw_cin cin vss 20f
cw_zrst zrst vss 20f
cw_cmfb cmfb vss 20f
cw_park park vss 20f
cw_wr1_0 wr1_0 vss 20f
cw_wr1_1 wr1_1 vss 20f
cw_rd1_0 rd1_0 vss 20f
cw_rd1_1 rd1_1 vss 20f
cw_rs1_0 rs1_0 vss 20f
cw_rs1_1 rs1_1 vss 20f
cw_wr2_0 wr2_0 vss 20f
cw_wr2_1 wr2_1 vss 20f
cw_wr2_2 wr2_2 vss 20f
cw_rd2_0 rd2_0 vss 20f
cw_rd2_1 rd2_1 vss 20f
cw_rd2_2 rd2_2 vss 20f
cw_rs2_0 rs2_0 vss 20f
cw_rs2_1 rs2_1 vss 20f
cw_rs2_2 rs2_2 vss 20f
* Decisions back to the logic.
cw_b0 b0 vss 20f
cw_b1 b1 vss 20f
cw_b2 b2 vss 20f
cw_b3 b3 vss 20f
cw_b4 b4 vss 20f
cw_b5 b5 vss 20f
cw_b6 b6 vss 20f
cw_b7 b7 vss 20f
cw_dh dh vss 20f
.ends welcs_channel
