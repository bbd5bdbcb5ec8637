// ------------------------------------------------------------------
// welcs_clock_gate.sv   Latch-based clock gate on sky130_fd_sc_hd
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module welcs_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .GCLK (gated_clk),
        .GATE (enable),
        .CLK  (clk)
    );

endmodule
