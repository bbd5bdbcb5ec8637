* ------------------------------------------------------------------
* welcs_chargeamp.spice   Charge amplifier core with residue memory
* ------------------------------------------------------------------

* Each conveyor side drives the opposite output, so charge that leaves
* node_p lands on the p plates of the pairs being written.
.subckt welcs_chargeamp node_p node_n vcm trim0 trim1 trim2 cin zrst cmfb park
+ wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2
+ vbn vbp vrgn vrgp vcnm vcpm vcmn vcmp vdd vss

xconveyor node_p node_n z_p z_n vcm trim0 trim1 trim2 cin zrst park ctln ctlp
+ vbn vbp vrgn vrgp vcnm vcpm vdd vss welcs_conveyor

xcmfb z_p z_n vcm cmfb park ctln ctlp vcmn vcmp vdd vss welcs_cmfb

xresmem node_p node_n z_p z_n vcm wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1
+ wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2 rs2_0 rs2_1 rs2_2 vdd vss welcs_resmem

.ends welcs_chargeamp
