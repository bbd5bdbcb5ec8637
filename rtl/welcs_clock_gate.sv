// ------------------------------------------------------------------
// welcs_clock_gate.sv   Latch-based clock gate on sky130_fd_sc_hd
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module welcs_clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The gate drives its registers without a clock tree behind it, so its
    // drive follows the size of its group.
    generate
        if (DRIVE >= 4) begin : x4
            sky130_fd_sc_hd__dlclkp_4 gate (.GCLK(gated_clk), .GATE(enable), .CLK(clk));
        end else if (DRIVE == 2) begin : x2
            sky130_fd_sc_hd__dlclkp_2 gate (.GCLK(gated_clk), .GATE(enable), .CLK(clk));
        end else begin : x1
            sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(gated_clk), .GATE(enable), .CLK(clk));
        end
    endgenerate

endmodule
