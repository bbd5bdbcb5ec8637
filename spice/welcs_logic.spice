* ------------------------------------------------------------------
* welcs_logic.spice   Logic as Icarus RTL behind XSPICE bridges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Delays of the routed logic, ns
* ------------------------------------------------------------------

* Each corner takes its delays from OpenSTA on the routed logic of
* `make logic-flow` (clock tree, clock gates, registers, port buffers and
* extracted wires, 20 fF on every port), with the sky130_fd_sc_hd Liberty
* of the nearest slower corner, picked by the deck's vdd: tt_025C_1v80 at
* 1.8 V, ss_100C_1v60 at 1.7 V (ss_cold and ss_hot), ff_100C_1v95 at
* 1.9 V. `make logic-delays` lists every line at these corners, and each
* group below takes its latest line, rounded up. At ss the arrivals carry
* the 5 % late derate of the sign-off and 0.03 ns more, and the later
* entry of a group is that or the group's budget in the flow's SDC,
* whichever is later. The SDC thus holds every line within what the
* channel was simulated with. Times run from the launching clock edge at
* the macro pin to the port crossing half the supply (rise, fall).
*
*   lines                                   tt          ss          ff
*   sel, tbit                               1.14 1.17   2.27 2.37   0.78 0.80
*   cin, rd, rd1, rd2, wr1, wr2, code,
*   valid                                   1.18 1.22   2.35 2.48   0.81 0.83
*   pre                                     1.39 1.22   2.87 2.44   0.91 0.84
*   wr                                      1.28 1.13   2.72 2.27   0.84 0.78
*   zrst, cmfb, rs1, rs2 (falling edge)     1.39 1.21   2.84 2.39   0.90 0.84
*   en (falling edge)                       1.17 1.20   2.28 2.43   0.80 0.82
*   nrst (rises on the rising edge,
*   falls on the falling edge)              1.52 1.29   3.15 2.55   1.00 0.89
*
* The co-simulation delay lies 20 ps below the earliest line, and each
* group adds its own buffer. The input bridge and half the output ramp
* (20 to 80 % slew of a 20 fF load, over 0.6) lie in the path too. park
* (reset release) keeps the base delay, a little later than routed.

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
+ [r_code7 r_code6 r_code5 r_code4 r_code3 r_code2 r_code1 r_code0 r_valid
+ r_wr11 r_wr10 r_wr9 r_wr8 r_wr7 r_wr6 r_wr5 r_wr4 r_wr3 r_wr2 r_wr1 r_wr0
+ r_rd11 r_rd10 r_rd9 r_rd8 r_rd7 r_rd6 r_rd5 r_rd4 r_rd3 r_rd2 r_rd1 r_rd0
+ r_pre r_nrst r_sel7 r_sel6 r_sel5 r_sel4 r_sel3 r_sel2 r_sel1 r_sel0
+ r_en r_tbit r_cin r_zrst r_cmfb d_park
+ r_wr1_1 r_wr1_0 r_rd1_1 r_rd1_0 r_rs1_1 r_rs1_0
+ r_wr2_2 r_wr2_1 r_wr2_0 r_rd2_2 r_rd2_1 r_rd2_0 r_rs2_2 r_rs2_1 r_rs2_0]
+ welcs_logic_rtl

.model welcs_logic_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/logic/welcs_logic.vvp"]
+ delay      = {slow ? 1762p : (fast ? 562p : 846p)}

* bit pointer and trim bit
asel7    r_sel7   d_sel7   welcs_logic_pointer
asel6    r_sel6   d_sel6   welcs_logic_pointer
asel5    r_sel5   d_sel5   welcs_logic_pointer
asel4    r_sel4   d_sel4   welcs_logic_pointer
asel3    r_sel3   d_sel3   welcs_logic_pointer
asel2    r_sel2   d_sel2   welcs_logic_pointer
asel1    r_sel1   d_sel1   welcs_logic_pointer
asel0    r_sel0   d_sel0   welcs_logic_pointer
atbit    r_tbit   d_tbit   welcs_logic_pointer

.model welcs_logic_pointer d_buffer
+ rise_delay = {slow ? 64p : (fast ? 20p : 20p)}
+ fall_delay = {slow ? 225p : (fast ? 72p : 108p)}

* data and switch lines from reset-low registers
acin     r_cin    d_cin    welcs_logic_data
ard11    r_rd11   d_rd11   welcs_logic_data
ard10    r_rd10   d_rd10   welcs_logic_data
ard9     r_rd9    d_rd9    welcs_logic_data
ard8     r_rd8    d_rd8    welcs_logic_data
ard7     r_rd7    d_rd7    welcs_logic_data
ard6     r_rd6    d_rd6    welcs_logic_data
ard5     r_rd5    d_rd5    welcs_logic_data
ard4     r_rd4    d_rd4    welcs_logic_data
ard3     r_rd3    d_rd3    welcs_logic_data
ard2     r_rd2    d_rd2    welcs_logic_data
ard1     r_rd1    d_rd1    welcs_logic_data
ard0     r_rd0    d_rd0    welcs_logic_data
ard1_1   r_rd1_1  d_rd1_1  welcs_logic_data
ard1_0   r_rd1_0  d_rd1_0  welcs_logic_data
ard2_2   r_rd2_2  d_rd2_2  welcs_logic_data
ard2_1   r_rd2_1  d_rd2_1  welcs_logic_data
ard2_0   r_rd2_0  d_rd2_0  welcs_logic_data
awr1_1   r_wr1_1  d_wr1_1  welcs_logic_data
awr1_0   r_wr1_0  d_wr1_0  welcs_logic_data
awr2_2   r_wr2_2  d_wr2_2  welcs_logic_data
awr2_1   r_wr2_1  d_wr2_1  welcs_logic_data
awr2_0   r_wr2_0  d_wr2_0  welcs_logic_data
acode7   r_code7  d_code7  welcs_logic_data
acode6   r_code6  d_code6  welcs_logic_data
acode5   r_code5  d_code5  welcs_logic_data
acode4   r_code4  d_code4  welcs_logic_data
acode3   r_code3  d_code3  welcs_logic_data
acode2   r_code2  d_code2  welcs_logic_data
acode1   r_code1  d_code1  welcs_logic_data
acode0   r_code0  d_code0  welcs_logic_data
avalid   r_valid  d_valid  welcs_logic_data

.model welcs_logic_data d_buffer
+ rise_delay = {slow ? 145p : (fast ? 50p : 60p)}
+ fall_delay = {slow ? 335p : (fast ? 102p : 158p)}

* lines from reset-high registers
apre    r_pre    d_pre    welcs_logic_precharge

.model welcs_logic_precharge d_buffer
+ rise_delay = {slow ? 664p : (fast ? 150p : 270p)}
+ fall_delay = {slow ? 295p : (fast ? 112p : 158p)}

awr11    r_wr11   d_wr11   welcs_logic_write
awr10    r_wr10   d_wr10   welcs_logic_write
awr9     r_wr9    d_wr9    welcs_logic_write
awr8     r_wr8    d_wr8    welcs_logic_write
awr7     r_wr7    d_wr7    welcs_logic_write
awr6     r_wr6    d_wr6    welcs_logic_write
awr5     r_wr5    d_wr5    welcs_logic_write
awr4     r_wr4    d_wr4    welcs_logic_write
awr3     r_wr3    d_wr3    welcs_logic_write
awr2     r_wr2    d_wr2    welcs_logic_write
awr1     r_wr1    d_wr1    welcs_logic_write
awr0     r_wr0    d_wr0    welcs_logic_write

.model welcs_logic_write d_buffer
+ rise_delay = {slow ? 514p : (fast ? 80p : 160p)}
+ fall_delay = {slow ? 125p : (fast ? 52p : 68p)}

* falling-edge group, behind the clock inverter
azrst    r_zrst   d_zrst   welcs_logic_falling
acmfb    r_cmfb   d_cmfb   welcs_logic_falling
ars1_1   r_rs1_1  d_rs1_1  welcs_logic_falling
ars1_0   r_rs1_0  d_rs1_0  welcs_logic_falling
ars2_2   r_rs2_2  d_rs2_2  welcs_logic_falling
ars2_1   r_rs2_1  d_rs2_1  welcs_logic_falling
ars2_0   r_rs2_0  d_rs2_0  welcs_logic_falling

.model welcs_logic_falling d_buffer
+ rise_delay = {slow ? 580p : (fast ? 126p : 244p)}
+ fall_delay = {slow ? 191p : (fast ? 98p : 122p)}

aen     r_en     d_en     welcs_logic_enable

.model welcs_logic_enable d_buffer
+ rise_delay = {slow ? 20p : (fast ? 26p : 24p)}
+ fall_delay = {slow ? 231p : (fast ? 78p : 112p)}

* node reset, an AND of the two edge groups: it rises with the rising
* group and falls with the falling one
anrst   r_nrst   d_nrst   welcs_logic_and

.model welcs_logic_and d_buffer
+ rise_delay = {slow ? 944p : (fast ? 240p : 400p)}
+ fall_delay = {slow ? 351p : (fast ? 148p : 202p)}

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
