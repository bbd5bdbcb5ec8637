* ------------------------------------------------------------------
* welcs_logic.spice   Logic as Icarus RTL behind XSPICE bridges
* ------------------------------------------------------------------

* Bridge and co-simulation timing, sky130_fd_sc_hd tt_025C_1v80 Liberty
* (input slew 0.1 ns):
*   input buffer    buf_2 at 5 fF, A to X           0.120 ns rise, 0.146 ns fall
*   output register dfrtp_1 at 20 fF, CLK to Q      0.444 ns rise, 0.453 ns fall
*   output edge     dfrtp_1 at 20 fF, 20 to 80 %    0.185 ns rise, 0.115 ns fall
* The bridges ramp over the full swing, so the edges are the 20 to 80 %
* slews divided by 0.6. The co-simulation delay is the mean CLK to Q less
* half the mean ramp, so that the output crosses vdd/2 at CLK to Q.

* Icarus reads a vector port most significant bit first, so every bus
* below runs from its top bit down. Levels follow the deck's vdd parameter,
* and the sign-off tool replaces $ROOT with the repository root.

.subckt welcs_logic clk rst_n dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1
+ dsel3_0 dsel3_1 tmode b0 b1 b2 b3 b4 b5 b6 b7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+ pre nrst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tbit cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2
+ rs2_0 rs2_1 rs2_2

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------

ain [clk rst_n dsel0_1 dsel0_0 dsel1_1 dsel1_0 dsel2_1 dsel2_0 dsel3_1 dsel3_0
+ tmode b7 b6 b5 b4 b3 b2 b1 b0]
+ [d_clk d_rst_n d_dsel0_1 d_dsel0_0 d_dsel1_1 d_dsel1_0 d_dsel2_1 d_dsel2_0
+ d_dsel3_1 d_dsel3_0 d_tmode d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ welcs_logic_input

.model welcs_logic_input adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 120p
+ fall_delay = 146p

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------

alogic [d_clk d_rst_n d_dsel0_1 d_dsel0_0 d_dsel1_1 d_dsel1_0 d_dsel2_1 d_dsel2_0
+ d_dsel3_1 d_dsel3_0 d_tmode d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_pre d_nrst d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_en d_tbit d_cin d_zrst d_cmfb d_park
+ d_wr1_1 d_wr1_0 d_rd1_1 d_rd1_0 d_rs1_1 d_rs1_0
+ d_wr2_2 d_wr2_1 d_wr2_0 d_rd2_2 d_rd2_1 d_rd2_0 d_rs2_2 d_rs2_1 d_rs2_0]
+ welcs_logic_rtl

.model welcs_logic_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/logic/welcs_logic.vvp"]
+ delay      = 324p

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------

aout [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_pre d_nrst d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_en d_tbit d_cin d_zrst d_cmfb d_park
+ d_wr1_1 d_wr1_0 d_rd1_1 d_rd1_0 d_rs1_1 d_rs1_0
+ d_wr2_2 d_wr2_1 d_wr2_0 d_rd2_2 d_rd2_1 d_rd2_0 d_rs2_2 d_rs2_1 d_rs2_0]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid
+ wr11 wr10 wr9 wr8 wr7 wr6 wr5 wr4 wr3 wr2 wr1 wr0
+ rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ pre nrst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ en tbit cin zrst cmfb park
+ wr1_1 wr1_0 rd1_1 rd1_0 rs1_1 rs1_0
+ wr2_2 wr2_1 wr2_0 rd2_2 rd2_1 rd2_0 rs2_2 rs2_1 rs2_0]
+ welcs_logic_output

.model welcs_logic_output dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ t_rise     = 309p
+ t_fall     = 191p

.ends welcs_logic
