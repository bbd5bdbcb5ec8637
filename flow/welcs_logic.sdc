# ------------------------------------------------------------------
# welcs_logic.sdc   Timing constraints of the Welcs logic
# ------------------------------------------------------------------

set period 5.2083

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Ports and loads
# ------------------------------------------------------------------

set decisions [get_ports {b[*] dp}]
set static    [get_ports {rst_n dsel0[*] dsel1[*] dsel2[*] dsel3[*] tmode}]
set outputs   [all_outputs]

set_load 0.020 [concat $outputs $decisions]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [concat $decisions $static]

# ------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------

# At the slow corner the gated comparator clock follows the rising edge by
# 0.3 ns, the decision takes up to 2.0 ns (its limit at 1 mV), the SR latch
# 0.3 ns and the CDAC bit latch 0.4 ns. dp is the SR latch output itself.
set_input_delay -clock clk -max 3.0 [get_ports {b[*]}]
set_input_delay -clock clk -max 2.6 [get_ports dp]

# No hold credit is taken, because an overdriven decision can follow the
# comparator clock at once.
set_input_delay -clock clk -min 0.0 $decisions

# ------------------------------------------------------------------
# Control lines to the blocks
# ------------------------------------------------------------------

# Each output must reach half supply within the delay with which the
# channel simulates it at the slow corner (at most the later entry of its
# group in the logic subcircuit's table), counted from the edge that
# launches it. Rising- and falling-edge
# registers both drive the ports (nrst takes one of each), so each
# requirement is set half a period ahead of both edges, which binds each
# line to the next edge. Port delays count from the clock at the macro
# pin, which the blocks take directly.
set budgets {
    {sel[*] tbit}                                        2.36
    {cin rd[*] rd1[*] rd2[*] wr1[*] wr2[*] code[*] valid} 2.48
    {pre}                                                2.85
    {wr[*]}                                              2.72
    {zrst cmfb rs1[*] rs2[*]}                            2.84
    {en}                                                 2.43
    {nrst}                                               3.15
    {park}                                               2.17
}
foreach {names settle} $budgets {
    set ports [get_ports $names]
    set_output_delay -clock clk -max [expr {$period / 2 - $settle}] $ports
    set_output_delay -clock clk -min 0.0 $ports
    set_output_delay -clock clk -clock_fall -add_delay -max [expr {$period / 2 - $settle}] $ports
    set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $ports
}

# ------------------------------------------------------------------
# Static and asynchronous inputs
# ------------------------------------------------------------------

# dsel and tmode are held while the macro converts, and a change acts at a
# later conversion. rst_n only clears the reset synchroniser, whose second
# stage times the release.
set_false_path -from $static
