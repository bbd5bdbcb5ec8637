// ------------------------------------------------------------------
// tb_welcs_logic_reset.sv   Unknown outputs after power-up reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_welcs_logic_reset;

    localparam real PERIOD = 5.2083;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] b = 8'h00;
    logic       dp = 1'b0;

    logic [7:0]  code;
    logic        valid, pre, nrst, en, tbit, cin, zrst, cmfb, park;
    logic [11:0] wr, rd;
    logic [7:0]  sel;
    logic [1:0]  wr1, rd1, rs1;
    logic [2:0]  wr2, rd2, rs2;
    logic [63:0] outputs;
    logic [63:0] unknown = '0;

    welcs_logic dut (
        .clk, .rst_n,
        .dsel0(2'd0), .dsel1(2'd1), .dsel2(2'd2), .dsel3(2'd3),
        .tmode(1'b1), .b, .dp, .code, .valid, .wr, .rd, .pre, .nrst, .sel, .en, .tbit,
        .cin, .zrst, .cmfb, .park, .wr1, .rd1, .rs1, .wr2, .rd2, .rs2
    );

    assign outputs = {code, valid, wr, rd, pre, nrst, sel, en, tbit, cin, zrst, cmfb, park,
                      wr1, rd1, rs1, wr2, rd2, rs2};

    always #(PERIOD / 2) clk = ~clk;

    // Decisions follow the bit pointer, as the CDAC latches would
    always @(negedge clk) b <= pre ? 8'h00 : b | (sel & 8'ha5);
    always @(negedge clk) dp <= |(sel & 8'ha5);

    // Reset from power-up for four clocks, then three conversions of
    // samples a quarter period after every clock edge
    initial begin
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;

        repeat (72) begin
            @(clk);
            #(PERIOD / 4);
            for (int i = 0; i < 64; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
