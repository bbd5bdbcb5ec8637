// ------------------------------------------------------------------
// welcs_analog_ideal.sv   Ideal analog blocks driven by the logic
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// Charges are in LSB of the summed input, with the code's mid-scale at 0.
// The memory cells, residue pairs, CDAC latches and comparator follow the
// logic's own control lines, so a wrong pointer or phase in the logic
// reads or writes the wrong charge.
module welcs_analog_ideal #(
    parameter real GAIN = -1.0
) (
    input  logic        clk,
    input  logic        tmode,
    input  real         vin0,
    input  real         vin1,
    input  real         vin2,
    input  real         vin3,
    input  logic [11:0] wr,
    input  logic [11:0] rd,
    input  logic        pre,
    input  logic [7:0]  sel,
    input  logic        en,
    input  logic        tbit,
    input  logic [1:0]  wr1,
    input  logic [1:0]  rd1,
    input  logic [1:0]  rs1,
    input  logic [2:0]  wr2,
    input  logic [2:0]  rd2,
    input  logic [2:0]  rs2,
    output logic [7:0]  b,
    output logic        dp,
    output int          violations
);

    real stored_charge [0:11];
    real pair1 [0:1];
    real pair2 [0:2];
    real residue;

    initial begin
        b          = 8'h00;
        dp         = 1'b0;
        violations = 0;
        residue    = 0.0;
        foreach (stored_charge[i])  stored_charge[i]  = 0.0;
        foreach (pair1[i]) pair1[i] = 0.0;
        foreach (pair2[i]) pair2[i] = 0.0;
    end

    // ------------------------------------------------------------------
    // Delay-line memory cells
    // ------------------------------------------------------------------

    function automatic real channel_input(input int channel);
        case (channel)
            0:       return vin0;
            1:       return vin1;
            2:       return vin2;
            default: return vin3;
        endcase
    endfunction

    // A cell holds the input present when its write switch opens.
    for (genvar i = 0; i < 12; i++) begin : cells
        always @(negedge wr[i]) stored_charge[i] = channel_input(i / 3);
    end

    // ------------------------------------------------------------------
    // Residue pairs
    // ------------------------------------------------------------------

    for (genvar p = 0; p < 2; p++) begin : ring1
        always @(negedge wr1[p]) pair1[p] = residue;
        always @(posedge clk or negedge clk) if (rs1[p]) pair1[p] = 0.0;
    end

    for (genvar p = 0; p < 3; p++) begin : ring2
        always @(negedge wr2[p]) pair2[p] = residue;
        always @(posedge clk or negedge clk) if (rs2[p]) pair2[p] = 0.0;
    end

    // ------------------------------------------------------------------
    // Node charge
    // ------------------------------------------------------------------

    // One cell a channel, the residue of n-1 with the charge gain and the
    // residue of n-2 with its plates swapped.
    function automatic real node_charge();
        real sum = 0.0;
        int  reads = 0;
        for (int i = 0; i < 12; i++)
            if (rd[i]) begin
                sum += stored_charge[i];
                reads++;
            end
        if (reads != 4) violations++;
        if (|(rd1 & rs1) || |(rd2 & rs2) || |(rd1 & wr1) || |(rd2 & wr2)) violations++;
        for (int p = 0; p < 2; p++) if (rd1[p]) sum += GAIN * pair1[p];
        for (int p = 0; p < 3; p++) if (rd2[p]) sum -= GAIN * pair2[p];
        return sum;
    endfunction

    // ------------------------------------------------------------------
    // CDAC latches and comparator
    // ------------------------------------------------------------------

    // Each bit phase decides the selected bit in its high half. In trim mode
    // the last CDAC latch takes tbit, and dp keeps the comparator's own bit.
    always @(negedge clk) begin
        if (pre) b = 8'h00;
        else if (en && sel != 8'h00) begin
            real node;
            logic [7:0] trial;
            logic decision;

            if ($countones(sel) != 1) violations++;
            node     = node_charge();
            trial    = (b & ~(sel - 8'h01)) | sel;
            decision = (node + 128.0 >= real'(trial));
            dp       = decision;
            b        = decision ? b | sel : b & ~sel;
            if (sel == 8'h01 && tmode) b[0] = tbit;
            if (sel == 8'h01) residue = real'(b) + 0.5 - (node + 128.0);
        end
    end

endmodule
