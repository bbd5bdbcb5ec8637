// ------------------------------------------------------------------
// tb_welcs_logic.sv   Phase sequence check of welcs_logic
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_welcs_logic;

    localparam real PERIOD  = 5.2083;
    localparam int  HOLDOFF = 4;
    localparam int  MAX_CONV = 128;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------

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

    welcs_logic #(.HOLDOFF(HOLDOFF)) dut (
        .clk, .rst_n,
        .dsel0(dsel[0]), .dsel1(dsel[1]), .dsel2(dsel[2]), .dsel3(dsel[3]),
        .tmode, .b, .dp, .code, .valid, .wr, .rd, .pre, .nrst, .sel, .en, .tbit,
        .cin, .zrst, .cmfb, .park, .wr1, .rd1, .rs1, .wr2, .rd2, .rs2
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic [15:0] got, input logic [15:0] want);
        if (got === want) passed++;
        else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %-5s at %0.3f ns: got %h, expected %h", name, $realtime, got, want);
        end
    endtask

    task automatic check_reset_state();
        check("wr",    wr, 12'hfff);
        check("rd",    rd, 0);
        check("pre",   pre, 1);
        check("nrst",  nrst, 1);
        check("zrst",  zrst, 1);
        check("cmfb",  cmfb, 1);
        check("park",  park, 1);
        check("rs1",   rs1, 2'b11);
        check("rs2",   rs2, 3'b111);
        check("cin",   cin, 0);
        check("en",    en, 0);
        check("sel",   sel, 0);
        check("wr1",   {wr1, rd1}, 0);
        check("wr2",   {wr2, rd2}, 0);
        check("valid", valid, 0);
        check("known", ^{code, tbit} !== 1'bx, 1);
    endtask

    // ------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------

    // Per conversion of the current run: dsel at its P0 rise, the CDAC's
    // code, the comparator's own decisions, tmode and tbit. Slot s counts
    // half periods from P0 rise (P11 fall is 23).
    logic [3:0][1:0] dsel_at_p0 [MAX_CONV];
    logic [7:0]      code_of    [MAX_CONV];
    logic [7:0]      own_of     [MAX_CONV];
    logic            tmode_of   [MAX_CONV];
    logic            tbit_of    [MAX_CONV];

    function automatic bit saturated(input int m);
        return own_of[m] == 8'h00 || own_of[m] == 8'hff;
    endfunction

    function automatic int modulo(input int value, input int base);
        return ((value % base) + base) % base;
    endfunction

    // Residue pair p of a ring of the given size holds charge, or is being
    // written, between the P8 fall of its write and the P11 fall after its
    // read (or after its own write when the code saturates).
    function automatic bit pair_busy(input int n, input int s, input int p, input int size);
        int now = n * 24 + s;
        for (int m = n - size + 1; m <= n; m++)
            if (m >= 0 && modulo(m, size) == p &&
                now >= m * 24 + 17 &&
                now < (m + (saturated(m) ? 0 : size - 1)) * 24 + 23)
                return 1;
        return 0;
    endfunction

    task automatic check_slot(input int n, input int s);
        int              k = s / 2;
        logic [11:0]     want_wr, want_rd;
        logic [7:0]      want_sel, want_code;
        logic [1:0]      want_wr1, want_rd1, want_rs1;
        logic [2:0]      want_wr2, want_rd2, want_rs2;
        logic [1:0]      delay;
        bit              first = (n < 0);

        want_wr = 0;
        want_rd = 0;
        for (int c = 0; c < 4; c++) begin
            if (s >= 22) want_wr[3 * c + modulo(n + 1, 3)] = 1;
            if (s < 22 && !first) begin
                delay = (n == 0) ? 2'd0 : dsel_at_p0[n - 1][c];
                if (delay == 3) delay = 2;
                want_rd[3 * c + modulo(n - delay, 3)] = 1;
            end
        end
        if (first) want_wr = 12'hfff;

        want_sel = (k >= 1 && k <= 8) ? 8'h80 >> (k - 1) : 8'h00;

        want_wr1 = 0; want_rd1 = 0; want_rs1 = 0;
        want_wr2 = 0; want_rd2 = 0; want_rs2 = 0;
        if (!first && s >= 18 && s < 22) begin
            want_wr1[modulo(n, 2)] = 1;
            want_wr2[modulo(n, 3)] = 1;
        end
        if (s < 22 && n >= 1 && !saturated(n - 1)) want_rd1[modulo(n - 1, 2)] = 1;
        if (s < 22 && n >= 2 && !saturated(n - 2)) want_rd2[modulo(n - 2, 3)] = 1;
        for (int p = 0; p < 2; p++) want_rs1[p] = !pair_busy(n, s, p, 2);
        for (int p = 0; p < 3; p++) want_rs2[p] = !pair_busy(n, s, p, 3);

        if (n >= 0 && s >= 20)  want_code = code_of[n];
        else if (n >= 1)        want_code = code_of[n - 1];
        else                    want_code = 8'h00;

        check("wr",    wr, want_wr);
        check("rd",    rd, want_rd);
        check("pre",   pre, s >= 22);
        check("nrst",  nrst, s == 22);
        check("sel",   sel, want_sel);
        check("en",    en, s >= 1 && s < 17);
        check("cin",   cin, !first && s >= 18 && s < 22);
        check("zrst",  zrst, first || s >= 23 || s < 17);
        check("cmfb",  cmfb, first || s >= 23 || s < 17);
        check("park",  park, 0);
        check("wr1",   wr1, want_wr1);
        check("rd1",   rd1, want_rd1);
        check("rs1",   rs1, want_rs1);
        check("wr2",   wr2, want_wr2);
        check("rd2",   rd2, want_rd2);
        check("rs2",   rs2, want_rs2);
        check("valid", valid, n >= HOLDOFF && s >= 20 && s < 22);
        check("code",  code, want_code);
        if (!first) check("tbit", tbit, tbit_of[n]);
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // Decisions for conversion n, with saturated codes among them. Codes one
    // step inside either end become 0 or 255 when tbit replaces their last
    // decision in trim mode, and saturated ones leave the ends.
    int seed = 20261219;

    function automatic logic [7:0] pick_code(input int n);
        if (n % 7 == 3)              return 8'h00;
        if (n % 11 == 5 || n == 24)  return 8'hff;
        if (n % 13 == 6)             return 8'h01;
        if (n % 17 == 8)             return 8'hfe;
        return 8'($random(seed));
    endfunction

    // Runs from the release of rst_n. The synchroniser takes two rising
    // edges, then one whole P11 (conversion -1) precedes conversion 0.
    task automatic run(input int conversions, input int tmode_from, input int tmode_to);
        logic [7:0] decisions;

        @(posedge clk);
        @(posedge clk);
        #(PERIOD / 4);
        check("park", park, 0);
        check("wr",   wr, 12'hfff);
        check("nrst", nrst, 1);

        for (int n = -1; n < conversions; n++) begin
            if (n >= 0) begin
                decisions  = pick_code(n);
                own_of[n]  = decisions;
                code_of[n] = decisions;
            end
            for (int k = (n < 0) ? 11 : 0; k < 12; k++) begin
                @(posedge clk);
                if (k == 0) dsel_at_p0[n] = dsel;
                #(PERIOD / 4);
                if (k == 0) tbit_of[n] = tbit;
                check_slot(n, 2 * k);

                // Comparator decisions land in the high half of P1..P8 and
                // stay on dp until the next one. The CDAC puts tbit in place
                // of the last one in trim mode.
                if (n >= 0 && k >= 1 && k <= 8) begin
                    dp = decisions[8 - k];
                    if (k == 8 && tmode) decisions[0] = tbit;
                    b[8 - k] = decisions[8 - k];
                    code_of[n] = decisions;
                end
                if (k == 11) b = 8'h00;

                @(negedge clk);
                #(PERIOD / 4);
                check_slot(n, 2 * k + 1);

                // tmode changes after P0 rise, so the trim bit steps at the
                // P0 rise after a conversion spent wholly in trim mode.
                if (n >= 0 && k == 0) begin
                    tmode       = (n >= tmode_from && n < tmode_to);
                    tmode_of[n] = tmode;
                end
                if (n >= 0 && k == 5 && n % 4 == 1)
                    for (int c = 0; c < 4; c++) dsel[c] = 2'(n / 4 + c);
            end
        end
    endtask

    // Trim-mode bit: it steps only at P0 rise after a P11 in trim mode, and
    // x^15 + x^14 + 1 gives t(n) = t(n-15) ^ t(n-14).
    task automatic check_tbit(input int conversions);
        int ones = 0;
        int trimmed = 0;
        for (int n = 1; n < conversions; n++) begin
            if (!tmode_of[n - 1]) check("tbhold", tbit_of[n], tbit_of[n - 1]);
            if (tmode_of[n]) ones += tbit_of[n];
            trimmed = tmode_of[n - 1] ? trimmed + 1 : 0;
            if (trimmed >= 15) check("tbseq", tbit_of[n], tbit_of[n - 15] ^ tbit_of[n - 14]);
        end
        check("tbrun", ones > 0, 1);
    endtask

    // ------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------

    initial begin
        // Power-up reset with every input driven
        dsel = {2'd3, 2'd2, 2'd1, 2'd0};
        repeat (4) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_reset_state();
        end

        // First run: every delay select, saturation, trim mode from 30 to 80
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        run(100, 30, 80);
        check_tbit(100);

        // Reset in mid-conversion: asserted at once, then a second run
        @(posedge clk);
        @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.2;
        check_reset_state();
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_reset_state();
        end
        @(negedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        run(24, 100, 100);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
