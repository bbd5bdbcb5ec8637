// ------------------------------------------------------------------
// tb_welcs_model.sv   Self-check of the channel model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_welcs_model;

    import welcs_model_pkg::*;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        in_v [CHANNELS];
    logic [1:0] dsel [CHANNELS];
    logic [2:0] trim = 3'd0;
    logic       tmode = 1'b0;
    logic [7:0] code;
    logic       valid, saturated;
    real        error_lsb, cm_lsb;

    welcs_model model (
        .clk, .rst_n, .in_v, .dsel, .trim, .tmode,
        .code, .valid, .saturated, .error_lsb, .cm_lsb
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic check(bit good, string what);
        if (!good) begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic apply(real v [CHANNELS]);
        foreach (in_v[ch]) in_v[ch] = v[ch];
        @(negedge clk);
    endtask

    task automatic restart();
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    logic tbits [0:199];
    real  zero [CHANNELS] = '{0.0, 0.0, 0.0, 0.0};

    initial begin
        real level [CHANNELS];
        real sum;

        $readmemb("tests/cases/model_tbits.txt", tbits);
        foreach (dsel[ch]) dsel[ch] = 2'd0;
        foreach (in_v[ch]) in_v[ch] = 0.0;

        // trim mode: bit 0 of every code is the logic's tbit
        tmode = 1'b1;
        restart();
        for (int n = 0; n < 200; n++) begin
            apply(zero);
            check(code[0] == tbits[n], $sformatf("tbit of conversion %0d", n));
        end
        tmode = 1'b0;

        // A DC input of 48.4 LSB: the error stays within half an LSB, and the
        // mean code within half an LSB of 175.9, because NTF(1) = 1 leaves the
        // error of a noiseless DC input unshaped.
        restart();
        sum = 0.0;
        level = '{0.3025, 0.3025, 0.3025, 0.3025};
        for (int n = 0; n < 96; n++) begin
            apply(level);
            check(error_lsb <= 0.5 && error_lsb >= -0.5, "quantization error");
            if (n >= 32) sum += real'(code);
        end
        check(sum / 64 > 175.4 && sum / 64 < 176.4, $sformatf("mean code %f", sum / 64));

        // delays: a step on channel 1 alone with dsel 3 reaches the node two conversions later
        restart();
        dsel[1] = 2'd3;
        for (int n = 0; n < 8; n++) apply(zero);
        level = '{0.0, 0.5, 0.0, 0.0};
        apply(level);
        check(code inside {[126:129]}, "no step before its delay");
        apply(level);
        check(code inside {[126:129]}, "no step before its delay");
        apply(level);
        check(code inside {[146:150]}, $sformatf("step of 20 LSB after two conversions, code %0d", code));
        dsel[1] = 2'd0;

        // saturation discards the residue, so the next code is back at mid-scale
        restart();
        for (int n = 0; n < 8; n++) apply(zero);
        level = '{1.2, 1.2, 1.2, 1.2};
        apply(level);
        check(code == 8'hff && saturated, "saturated code");
        apply(zero);
        check(code inside {[126:129]} && !saturated, $sformatf("code after saturation %0d", code));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "the channel model failed its self-check");
        $finish;
    end

endmodule
