// ------------------------------------------------------------------
// power_activity.sv   Switching activity of welcs_logic for power
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module power_activity;

    localparam real PERIOD = 5.2083;
    localparam real TCONV  = 12 * PERIOD;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic [3:0][1:0] dsel = '0;
    logic            tmode = 1'b0;
    logic [7:0]      b = 8'h00;
    logic            dp = 1'b0;

    logic [7:0]  code;
    logic        valid, pre, nrst, en, tbit, cin, zrst, cmfb, park;
    logic [11:0] wr, rd;
    logic [7:0]  sel;
    logic [1:0]  wr1, rd1, rs1;
    logic [2:0]  wr2, rd2, rs2;

    welcs_logic dut (
        .clk, .rst_n,
        .dsel0(dsel[0]), .dsel1(dsel[1]), .dsel2(dsel[2]), .dsel3(dsel[3]),
        .tmode, .b, .dp, .code, .valid, .wr, .rd, .pre, .nrst, .sel, .en, .tbit,
        .cin, .zrst, .cmfb, .park, .wr1, .rd1, .rs1, .wr2, .rd2, .rs2
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Comparator and CDAC bit latches
    // ------------------------------------------------------------------

    // A new code is drawn at every P1. Each decision reaches dp 1.5 ns
    // after the rising edge of its bit phase and the bit latch 0.4 ns
    // later, dp returns to zero in the reset half, and the latches clear
    // while the CDAC precharges.
    integer     seed = 1;
    logic [7:0] target = 8'h80;
    logic       decision;

    always @(posedge clk) begin
        #0.1;
        if (sel == 8'h80) target = 8'd64 + ($random(seed) & 8'd127);
        if (sel != 8'h00) begin
            decision = |(target & sel);
            #1.4 dp = decision;
            #0.4 b = b | (sel & {8{decision}}) | (tmode && sel[0] ? {7'b0, tbit} : 8'h00);
        end
    end

    always @(negedge clk) dp = 1'b0;
    always @(posedge pre) b = 8'h00;

    // ------------------------------------------------------------------
    // Run and record
    // ------------------------------------------------------------------

    integer skip = 8;
    integer conversions = 8;
    integer value;
    string  vcd = "activity.vcd";

    initial begin
        if ($value$plusargs("dsel0=%d", value)) dsel[0] = value;
        if ($value$plusargs("dsel1=%d", value)) dsel[1] = value;
        if ($value$plusargs("dsel2=%d", value)) dsel[2] = value;
        if ($value$plusargs("dsel3=%d", value)) dsel[3] = value;
        if ($value$plusargs("tmode=%d", value)) tmode = value;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("vcd=%s", vcd));

        #20 rst_n = 1'b1;
        #(skip * TCONV);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(conversions * TCONV);
        $display("recorded %0d conversions from %0.1f ns", conversions, $realtime - conversions * TCONV);
        $finish;
    end

endmodule
