// ------------------------------------------------------------------
// tb_logic_bench.sv   Self-checking bench of welcs_logic on ideal blocks
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic_bench;

    localparam real PERIOD   = 5.2083;
    localparam int  HOLDOFF  = 4;
    localparam int  MAX_CONV = 4096;
    localparam real GAIN     = -1.0;

    // ------------------------------------------------------------------
    // Logic and ideal blocks
    // ------------------------------------------------------------------

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic [3:0][1:0] dsel = '0;
    logic            tmode = 1'b0;
    real             vin [4];

    logic [7:0]  b, code;
    logic        dp, valid, pre, nrst, en, tbit, cin, zrst, cmfb, park;
    logic [11:0] wr, rd;
    logic [7:0]  sel;
    logic [1:0]  wr1, rd1, rs1;
    logic [2:0]  wr2, rd2, rs2;
    int          violations;

    welcs_logic #(.HOLDOFF(HOLDOFF)) dut (
        .clk, .rst_n,
        .dsel0(dsel[0]), .dsel1(dsel[1]), .dsel2(dsel[2]), .dsel3(dsel[3]),
        .tmode, .b, .dp, .code, .valid, .wr, .rd, .pre, .nrst, .sel, .en, .tbit,
        .cin, .zrst, .cmfb, .park, .wr1, .rd1, .rs1, .wr2, .rd2, .rs2
    );

    welcs_analog_ideal #(.GAIN(GAIN)) analog (
        .clk, .tmode, .vin0(vin[0]), .vin1(vin[1]), .vin2(vin[2]), .vin3(vin[3]),
        .wr, .rd, .pre, .sel, .en, .tbit, .wr1, .rd1, .rs1, .wr2, .rd2, .rs2,
        .b, .dp, .violations
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Reference conversions
    // ------------------------------------------------------------------

    // Conversion m starts when the write switches open at its P0 rise,
    // which takes sample m. dsel there sets the delays of conversion m+1.
    real             sample     [4][MAX_CONV];
    logic [3:0][1:0] dsel_at_p0 [MAX_CONV];
    logic            tmode_of   [MAX_CONV];
    logic [7:0]      own_of     [MAX_CONV];
    logic [7:0]      code_of    [MAX_CONV];
    real             residue_of [MAX_CONV];
    logic [14:0]     lfsr;
    int              conversion = -1;

    function automatic real delayed_sum(input int m);
        real sum = 0.0;
        int  delay;
        for (int c = 0; c < 4; c++) begin
            delay = (m == 0) ? 0 : dsel_at_p0[m - 1][c];
            if (delay == 3) delay = 2;
            sum += sample[c][(m - delay < 0) ? 0 : m - delay];
        end
        return sum;
    endfunction

    function automatic real stored(input int m);
        return (m < 0) ? 0.0 : residue_of[m];
    endfunction

    task automatic convert(input int m, input logic trim_bit);
        real        node = delayed_sum(m) + GAIN * stored(m - 1) - GAIN * stored(m - 2);
        logic [7:0] own = 8'h00;
        for (int k = 7; k >= 0; k--)
            if (node + 128.0 >= real'(own | (8'h01 << k))) own |= 8'h01 << k;
        own_of[m]  = own;
        code_of[m] = tmode_of[m] ? {own[7:1], trim_bit} : own;
        residue_of[m] = (own == 8'h00 || own == 8'hff) ? 0.0
                      : real'(code_of[m]) + 0.5 - (node + 128.0);
    endtask

    // ------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------

    int checked = 0;
    int failures = 0;
    int saturated_low = 0;
    int saturated_high = 0;
    int trimmed = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // The reference steps its own LFSR (x^15 + x^14 + 1) at each P0 rise
    // that ends a conversion in trim mode.
    wire writing = |wr;

    always @(negedge writing) begin
        conversion++;
        if (conversion >= MAX_CONV) $fatal(1, "record longer than MAX_CONV");
        if (conversion == 0) lfsr = 15'h0001;
        else if (tmode_of[conversion - 1]) lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        for (int c = 0; c < 4; c++) sample[c][conversion] = vin[c];
        dsel_at_p0[conversion] = dsel;
    end

    always @(posedge valid) begin
        int m;
        m = conversion;
        #(PERIOD / 4);
        if (!rst_n) begin
            fail($sformatf("conversion %0d: valid ends in a reset", m));
        end else begin
            convert(m, lfsr[14]);
            checked++;
            if (code !== code_of[m])
                fail($sformatf("conversion %0d: code %0d, expected %0d", m, code, code_of[m]));
            if (tbit !== lfsr[14]) fail($sformatf("conversion %0d: tbit differs from the LFSR", m));
            saturated_low  += (own_of[m] == 8'h00);
            saturated_high += (own_of[m] == 8'hff);
            trimmed        += tmode_of[m];
        end
    end

    // Conversions before the hold-off are not given out, so the reference
    // runs them when the first valid code is checked.
    always @(posedge clk)
        if (conversion >= 0 && conversion < HOLDOFF && sel == 8'h01) begin
            #(PERIOD / 4);
            convert(conversion, lfsr[14]);
        end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // Channel inputs change in mid-conversion, so each write switch opens on
    // a settled value. Four tones of unequal frequency keep the sum within
    // the code range, and bursts of +/-100 LSB a channel saturate it.
    int seed = 20261221;

    function automatic real tone(input int c, input int m);
        return (22.0 + 6.0 * c) * $sin(6.2831853 * m * (0.0417 + 0.0113 * c) + c);
    endfunction

    task automatic run(input int conversions, input int first_sat, input int trim_from,
                       input int trim_to, input int dsel_step);
        for (int n = 0; n < conversions; n++) begin
            @(negedge writing);
            #(PERIOD / 4);
            tmode = (n >= trim_from && n < trim_to);
            tmode_of[conversion] = tmode;
            #(PERIOD * 5);
            for (int c = 0; c < 4; c++) begin
                vin[c] = tone(c, n) + 0.001 * $dist_uniform(seed, -500, 500);
                if (n >= first_sat && n < first_sat + 6)            vin[c] = 100.0;
                if (n >= first_sat + 40 && n < first_sat + 46)      vin[c] = -100.0;
                if (n >= first_sat + 80 && n < first_sat + 83)      vin[c] = 31.9;
            end
            if (n % dsel_step == dsel_step / 2)
                for (int c = 0; c < 4; c++) dsel[c] = 2'((n / dsel_step + c) % 4);
        end
    endtask

    initial begin
        foreach (vin[c]) vin[c] = 0.0;
        dsel = {2'd3, 2'd2, 2'd1, 2'd0};

        // Power-up reset, then a run through every delay, both saturations
        // and trim mode
        repeat (4) @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        run(700, 150, 400, 650, 23);

        // Reset in mid-conversion, then a second run
        repeat (3) @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        conversion = -1;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        run(500, 60, 0, 120, 31);

        failures += violations;
        if (saturated_low == 0 || saturated_high == 0 || trimmed == 0)
            fail("a sequence was not reached");
        $display("saturated_low = %0d", saturated_low);
        $display("saturated_high = %0d", saturated_high);
        $display("trimmed = %0d", trimmed);
        $display("violations = %0d", violations);
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
