* ------------------------------------------------------------------
* welcs_logic.spice   Logic as Icarus RTL behind XSPICE bridges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Cell delays, ns
* ------------------------------------------------------------------

* Each corner takes its delays from the sky130_fd_sc_hd Liberty of the
* nearest slower corner, picked by the deck's vdd: tt_025C_1v80 at 1.8 V,
* ss_100C_1v60 at 1.7 V (ss_cold and ss_hot), ff_100C_1v95 at 1.9 V.
* Input slew 0.1 ns; the registers are clocked by the gate's edge.
*
*   arc                                        tt            ss            ff
*   buf_2 at 5 fF, A to X (rise, fall)         0.120 0.146   0.197 0.251   0.086 0.100
*   clkinv_1 at 4.9 fF, A to Y (rise)          0.071         0.094         0.043
*   dlclkp_4 at 80 fF, CLK to GCLK (rise)      0.322         0.586         0.219
*   dfrtp_1 at 20 fF, CLK to Q (rise, fall)    0.493 0.500   0.960 1.025   0.318 0.326
*   dfrtp_1 at 20 fF, 20 to 80 % (rise, fall)  0.185 0.115   0.296 0.223   0.134 0.096
*   and2_1 at 20 fF, B to X (rise, fall)       0.250 0.252   0.472 0.520   0.166 0.172
*
* dlclkp_4 at 80 fF stands for the largest register group (41 clock pins).
* The bridges ramp over the full swing, so their edges are the 20 to 80 %
* slews divided by 0.6. The co-simulation delay is the clock gate plus the
* mean CLK to Q, less half the mean ramp, so that an output crosses vdd/2
* when the register's would. Lines from the falling-edge group add the
* clock inverter, and the node reset adds its AND gate. The reset
* synchroniser (park) is not gated and comes out one clock gate late.

* Icarus reads a vector port most significant bit first, so every bus
* below runs from its top bit down. Levels follow the deck's vdd parameter,
* and the sign-off tool replaces $ROOT with the repository root.

.subckt welcs_logic clk rst_n dsel0_0 dsel0_1 dsel1_0 dsel1_1 dsel2_0 dsel2_1
+ dsel3_0 dsel3_1 tmode b0 b1 b2 b3 b4 b5 b6 b7 dp
+ code0 code1 code2 code3 code4 code5 code6 code7 valid
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+ pre nrst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tbit cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2
+ rs2_0 rs2_1 rs2_2

* corner from the supply
.param slow = {vdd < 1.75} fast = {vdd > 1.85}

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------

ain [clk rst_n dsel0_1 dsel0_0 dsel1_1 dsel1_0 dsel2_1 dsel2_0 dsel3_1 dsel3_0
+ tmode b7 b6 b5 b4 b3 b2 b1 b0 dp]
+ [d_clk d_rst_n d_dsel0_1 d_dsel0_0 d_dsel1_1 d_dsel1_0 d_dsel2_1 d_dsel2_0
+ d_dsel3_1 d_dsel3_0 d_tmode d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_dp]
+ welcs_logic_input

.model welcs_logic_input adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = {slow ? 197p : (fast ? 86p : 120p)}
+ fall_delay = {slow ? 251p : (fast ? 100p : 146p)}

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------

alogic [d_clk d_rst_n d_dsel0_1 d_dsel0_0 d_dsel1_1 d_dsel1_0 d_dsel2_1 d_dsel2_0
+ d_dsel3_1 d_dsel3_0 d_tmode d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_dp]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_pre r_nrst d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ r_en d_tbit d_cin r_zrst r_cmfb d_park
+ d_wr1_1 d_wr1_0 d_rd1_1 d_rd1_0 r_rs1_1 r_rs1_0
+ d_wr2_2 d_wr2_1 d_wr2_0 d_rd2_2 d_rd2_1 d_rd2_0 r_rs2_2 r_rs2_1 r_rs2_0]
+ welcs_logic_rtl

.model welcs_logic_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/logic/welcs_logic.vvp"]
+ delay      = {slow ? 1362p : (fast ? 445p : 694p)}

* falling-edge group, behind the clock inverter
aen    r_en    d_en    welcs_logic_inverted
azrst  r_zrst  d_zrst  welcs_logic_inverted
acmfb  r_cmfb  d_cmfb  welcs_logic_inverted
ars1_0 r_rs1_0 d_rs1_0 welcs_logic_inverted
ars1_1 r_rs1_1 d_rs1_1 welcs_logic_inverted
ars2_0 r_rs2_0 d_rs2_0 welcs_logic_inverted
ars2_1 r_rs2_1 d_rs2_1 welcs_logic_inverted
ars2_2 r_rs2_2 d_rs2_2 welcs_logic_inverted

.model welcs_logic_inverted d_buffer
+ rise_delay = {slow ? 94p : (fast ? 43p : 71p)}
+ fall_delay = {slow ? 94p : (fast ? 43p : 71p)}

* node reset, an AND of the two edge groups; it falls with the falling one
anrst r_nrst d_nrst welcs_logic_and

.model welcs_logic_and d_buffer
+ rise_delay = {slow ? 472p : (fast ? 166p : 250p)}
+ fall_delay = {slow ? 614p : (fast ? 215p : 323p)}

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
+ t_rise     = {slow ? 493p : (fast ? 223p : 308p)}
+ t_fall     = {slow ? 372p : (fast ? 160p : 192p)}

.ends welcs_logic
