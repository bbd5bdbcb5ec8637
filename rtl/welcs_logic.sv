// ------------------------------------------------------------------
// welcs_logic.sv   Conversion phase sequencer and SAR control
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module welcs_logic #(
    parameter int HOLDOFF = 4
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [1:0]      dsel0,
    input  logic [1:0]      dsel1,
    input  logic [1:0]      dsel2,
    input  logic [1:0]      dsel3,
    input  logic            tmode,
    input  logic [7:0]      b,
    input  logic            dp,
    output logic [7:0]      code,
    output logic            valid,
    output logic [11:0]     wr,
    output logic [11:0]     rd,
    output logic            pre,
    output logic            nrst,
    output logic [7:0]      sel,
    output logic            en,
    output logic            tbit,
    output logic            cin,
    output logic            zrst,
    output logic            cmfb,
    output logic            park,
    output logic [1:0]      wr1,
    output logic [1:0]      rd1,
    output logic [1:0]      rs1,
    output logic [2:0]      wr2,
    output logic [2:0]      rd2,
    output logic [2:0]      rs2
);

    localparam int SETTLE_BITS = (HOLDOFF < 1) ? 1 : $clog2(HOLDOFF + 1);

    // ------------------------------------------------------------------
    // Reset and phase counter
    // ------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       run;
    logic [3:0] phase;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run  = reset_sync[1];
    assign park = ~run;

    // Reset holds the counter in P10, so that release runs one whole P11
    // (node reset ending on its falling edge) ahead of the first sample.
    always_ff @(posedge clk or negedge run)
        if (!run)               phase <= 4'd10;
        else if (phase == 4'd11) phase <= 4'd0;
        else                    phase <= phase + 4'd1;

    // ------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------

    // Each gate opens for the edges that end the phases it decodes, and
    // drives its group directly. The falling-edge group is gated from the
    // inverted clock.
    logic clk_n;
    logic clk_conv, clk_lfsr, clk_high, clk_low, clk_decision, clk_sample, clk_code;
    logic clk_write, clk_read, clk_fall;
    logic enable_conv, enable_lfsr, enable_high, enable_low, enable_decision, enable_sample;
    logic enable_code, enable_switch, enable_fall;

    assign clk_n           = ~clk;
    assign enable_conv     = (phase == 4'd11);
    assign enable_lfsr     = (phase == 4'd11) && tmode;
    assign enable_high     = (phase <= 4'd4);
    assign enable_low      = (phase >= 4'd4) && (phase <= 4'd8);
    assign enable_decision = (phase == 4'd8);
    assign enable_sample   = (phase == 4'd8) || (phase == 4'd10);
    assign enable_code     = (phase == 4'd9) || (phase == 4'd10);
    assign enable_switch   = (phase >= 4'd10);
    assign enable_fall     = (phase == 4'd0) || (phase == 4'd8) || (phase >= 4'd10);

    welcs_clock_gate #(.DRIVE(2)) gate_conv     (.clk(clk),   .enable(enable_conv),     .gated_clk(clk_conv));
    welcs_clock_gate #(.DRIVE(4)) gate_lfsr     (.clk(clk),   .enable(enable_lfsr),     .gated_clk(clk_lfsr));
    welcs_clock_gate #(.DRIVE(1)) gate_high     (.clk(clk),   .enable(enable_high),     .gated_clk(clk_high));
    welcs_clock_gate #(.DRIVE(1)) gate_low      (.clk(clk),   .enable(enable_low),      .gated_clk(clk_low));
    welcs_clock_gate #(.DRIVE(1)) gate_decision (.clk(clk),   .enable(enable_decision), .gated_clk(clk_decision));
    welcs_clock_gate #(.DRIVE(4)) gate_sample   (.clk(clk),   .enable(enable_sample),   .gated_clk(clk_sample));
    welcs_clock_gate #(.DRIVE(4)) gate_code     (.clk(clk),   .enable(enable_code),     .gated_clk(clk_code));
    welcs_clock_gate #(.DRIVE(4)) gate_write    (.clk(clk),   .enable(enable_switch),   .gated_clk(clk_write));
    welcs_clock_gate #(.DRIVE(4)) gate_read     (.clk(clk),   .enable(enable_switch),   .gated_clk(clk_read));
    welcs_clock_gate #(.DRIVE(2)) gate_fall     (.clk(clk_n), .enable(enable_fall),     .gated_clk(clk_fall));

    // ------------------------------------------------------------------
    // Conversion pointers and delay select (P0 rise)
    // ------------------------------------------------------------------

    logic [1:0]      conv2;
    logic [2:0]      conv3;
    logic [2:0]      next3;
    logic [2:0]      prev3;
    logic [3:0][1:0] delay;

    // One-hot n mod 2 and n mod 3. Reset stands for conversion -1.
    always_ff @(posedge clk_conv or negedge run)
        if (!run) begin
            conv2 <= 2'b10;
            conv3 <= 3'b100;
            delay <= '0;
        end else begin
            conv2 <= {conv2[0], conv2[1]};
            conv3 <= next3;
            delay <= {dsel3, dsel2, dsel1, dsel0};
        end

    assign next3 = {conv3[1:0], conv3[2]};
    assign prev3 = {conv3[0], conv3[2:1]};

    // Cell read in the conversion that starts at the next P0 (3 acts as 2)
    function automatic logic [2:0] read_cell(input logic [1:0] delay_select,
                                             input logic [2:0] cell_next,
                                             input logic [2:0] cell_now,
                                             input logic [2:0] cell_before);
        case (delay_select)
            2'd0:    return cell_next;
            2'd1:    return cell_now;
            default: return cell_before;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Trim-mode LFSR, x^15 + x^14 + 1
    // ------------------------------------------------------------------

    logic [14:0] lfsr;

    always_ff @(posedge clk_lfsr or negedge run)
        if (!run) lfsr <= 15'h0001;
        else      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};

    assign tbit = lfsr[14];

    // ------------------------------------------------------------------
    // Bit pointer (P1 rise to P9 rise)
    // ------------------------------------------------------------------

    // Each half is clocked only while its own bits move
    logic [3:0] pointer_high;
    logic [3:0] pointer_low;

    always_ff @(posedge clk_high or negedge run)
        if (!run)               pointer_high <= 4'h0;
        else if (phase == 4'd0) pointer_high <= 4'h8;
        else                    pointer_high <= pointer_high >> 1;

    always_ff @(posedge clk_low or negedge run)
        if (!run) pointer_low <= 4'h0;
        else      pointer_low <= {pointer_high[0], pointer_low[3:1]};

    assign sel = {pointer_high, pointer_low};

    // ------------------------------------------------------------------
    // Decisions, code and valid (P9, P10 and P11 rise)
    // ------------------------------------------------------------------

    logic [7:0]             decision;
    logic                   last;
    logic                   saturated;
    logic [SETTLE_BITS-1:0] settled;

    always_ff @(posedge clk_decision or negedge run)
        if (!run) begin
            decision <= 8'h00;
            last     <= 1'b0;
        end else begin
            decision <= b;
            last     <= dp;
        end

    always_ff @(posedge clk_code or negedge run)
        if (!run) begin
            code    <= 8'h00;
            valid   <= 1'b0;
            settled <= '0;
        end else if (phase == 4'd9) begin
            code  <= decision;
            valid <= (settled == HOLDOFF);
            if (settled != HOLDOFF) settled <= settled + 1'b1;
        end else if (phase == 4'd10) begin
            valid <= 1'b0;
        end

    // In trim mode the last CDAC latch holds tbit, so saturation is judged
    // on the comparator's own last decision, which its SR latch must still
    // hold at the P9 rise. Outside trim mode the CDAC latches hold the same
    // decisions, and dp is not used.
    logic [7:0] own;

    assign own       = tmode ? {decision[7:1], last} : decision;
    assign saturated = (own == 8'h00) || (own == 8'hff);

    // ------------------------------------------------------------------
    // Rising-edge switch controls (P9, P11 and P0 rise)
    // ------------------------------------------------------------------

    logic       nrst_rise;
    logic [1:0] hold1;
    logic [2:0] hold2;

    always_ff @(posedge clk_sample or negedge run)
        if (!run) begin
            cin   <= 1'b0;
            wr1   <= '0;
            wr2   <= '0;
            hold1 <= '0;
            hold2 <= '0;
        end else if (phase == 4'd8) begin
            cin <= 1'b1;
            wr1 <= conv2;
            wr2 <= conv3;
        end else if (phase == 4'd10) begin
            cin   <= 1'b0;
            wr1   <= '0;
            wr2   <= '0;
            hold1 <= (hold1 & ~rd1) | (wr1 & {2{~saturated}});
            hold2 <= (hold2 & ~rd2) | (wr2 & {3{~saturated}});
        end

    always_ff @(posedge clk_write or negedge run)
        if (!run)                wr <= '1;
        else if (phase == 4'd10) wr <= wr | {4{next3}};
        else if (phase == 4'd11) wr <= '0;

    always_ff @(posedge clk_read or negedge run)
        if (!run) begin
            rd        <= '0;
            pre       <= 1'b1;
            nrst_rise <= 1'b1;
            rd1       <= '0;
            rd2       <= '0;
        end else begin
            case (phase)
                4'd10: begin
                    rd        <= '0;
                    pre       <= 1'b1;
                    nrst_rise <= 1'b1;
                    rd1       <= '0;
                    rd2       <= '0;
                end
                4'd11: begin
                    rd        <= {read_cell(delay[3], next3, conv3, prev3),
                                  read_cell(delay[2], next3, conv3, prev3),
                                  read_cell(delay[1], next3, conv3, prev3),
                                  read_cell(delay[0], next3, conv3, prev3)};
                    pre       <= 1'b0;
                    nrst_rise <= 1'b0;
                    rd1       <= hold1 & conv2;
                    rd2       <= hold2 & prev3;
                end
                default: ;
            endcase
        end

    // ------------------------------------------------------------------
    // Falling-edge switch controls (P0, P8, P10 and P11 fall)
    // ------------------------------------------------------------------

    logic nrst_fall;

    always_ff @(posedge clk_fall or negedge run)
        if (!run) begin
            en        <= 1'b0;
            zrst      <= 1'b1;
            nrst_fall <= 1'b1;
            rs1       <= '1;
            rs2       <= '1;
        end else begin
            // The gate passes these four edges alone, so three phase bits
            // tell them apart. Phase decoding in full left too little of
            // the half period at the slow corner.
            casez (phase)
                4'b0???: en <= 1'b1;
                4'b1?0?: begin
                    en       <= 1'b0;
                    zrst     <= 1'b0;
                    rs1      <= rs1 & ~conv2;
                    rs2      <= rs2 & ~conv3;
                end
                4'b1?10: nrst_fall <= 1'b1;
                4'b1?11: begin
                    zrst      <= 1'b1;
                    nrst_fall <= 1'b0;
                    rs1       <= ~hold1;
                    rs2       <= ~hold2;
                end
                default: ;
            endcase
        end

    // The node reset is the AND of a rising-edge and a falling-edge register
    // whose changes lie half a period apart, so it cannot glitch. It closes
    // on the P11 rise that opens the residue writes and cin, and the drivers
    // in the blocks order the three.
    assign nrst = nrst_rise & nrst_fall;
    assign cmfb = zrst;

endmodule
