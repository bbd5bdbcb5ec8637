// ------------------------------------------------------------------
// welcs_station.sv   Test equipment around the channel model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module welcs_station;

    import welcs_model_pkg::*;
    import welcs_station_pkg::*;

    localparam real PERIOD       = 62.5;
    localparam int  SETTLE       = 1024;
    localparam int  TRIM_RECORD  = 1048576;
    localparam int  TONE_RECORD  = 65536;
    localparam int  TONE_BIN     = 10923;            // 2.667 MHz, coherent in the tone record
    localparam real TONE_PEAK_V  = 0.4;              // -6 dBFS differential

    // ------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        in_v [CHANNELS];
    logic [1:0] dsel [CHANNELS];
    logic [2:0] trim = 3'd0;
    logic       tmode = 1'b0;
    logic [7:0] code;
    logic       valid, saturated;
    real        error_lsb, cm_lsb;

    welcs_model #(.SEED(1)) model (
        .clk, .rst_n, .in_v, .dsel, .trim, .tmode,
        .code, .valid, .saturated, .error_lsb, .cm_lsb
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        foreach (in_v[ch]) in_v[ch] = 0.0;
        foreach (dsel[ch]) dsel[ch] = 2'd0;
    end

    // One conversion of input v on every channel. Inputs change and codes
    // are read at the falling edge, half a conversion from the model's edge.
    task automatic convert(real v);
        foreach (in_v[ch]) in_v[ch] = v;
        @(negedge clk);
    endtask

    task automatic restart();
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Trim procedure
    // ------------------------------------------------------------------

    // With zero input, each code is captured for TRIM_RECORD conversions
    // through the band-pass, and the code of least in-band power is kept.
    // The filter's output is squared at every fourth conversion only, which
    // leaves 262,144 terms in each mean and a quarter of the filter's cost.
    task automatic trim_search(input bit trim_mode, output int picked, output real power [8]);
        bandpass_t filter;
        real       y, sum;
        tmode = trim_mode;
        restart();
        picked = 0;
        for (int candidate = 0; candidate < 8; candidate++) begin
            trim   = 3'(candidate);
            filter = bandpass();
            for (int n = 0; n < SETTLE; n++) begin
                convert(0.0);
                bandpass_push(filter, real'(code) - MID_CODE);
            end
            sum = 0.0;
            for (int n = 0; n < TRIM_RECORD; n++) begin
                convert(0.0);
                bandpass_push(filter, real'(code) - MID_CODE);
                if (n % 4 == 0) begin
                    y = bandpass_output(filter);
                    sum += y * y;
                end
            end
            power[candidate] = sum / (TRIM_RECORD / 4);
            if (power[candidate] < power[picked]) picked = candidate;
        end
        tmode = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Tone record
    // ------------------------------------------------------------------

    function automatic real tone(int n, real peak);
        return peak * $sin(2.0 * PI * TONE_BIN * n / TONE_RECORD);
    endfunction

    task automatic tone_record(int code_picked, string path);
        int file;
        trim = 3'(code_picked);
        restart();
        for (int n = -SETTLE; n < 0; n++) convert(tone(n, TONE_PEAK_V));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(file, "code");
        for (int n = 0; n < TONE_RECORD; n++) begin
            convert(tone(n, TONE_PEAK_V));
            $fdisplay(file, "%0d", code);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------
    // Overload bursts
    // ------------------------------------------------------------------

    // Worst code error of the tone at -6 dBFS, then the conversions after a
    // burst of the given peak until the error stays within that bound again
    localparam int BURST  = 64;
    localparam int AFTER  = 256;

    task automatic tone_error(int n, real peak, output real error);
        real v = tone(n, peak);
        convert(v);
        error = real'(code) - MID_CODE - v / LSB_V;
    endtask

    task automatic overload(int code_picked, real burst_peak, output int recovery, output real bound);
        real error;
        int  last_out;
        trim = 3'(code_picked);
        restart();
        bound = 0.0;
        for (int n = 0; n < SETTLE; n++) begin
            tone_error(n, TONE_PEAK_V, error);
            if (n >= 64 && (error < 0 ? -error : error) > bound) bound = error < 0 ? -error : error;
        end
        for (int n = SETTLE; n < SETTLE + BURST; n++) tone_error(n, burst_peak, error);
        last_out = -1;
        for (int n = 0; n < AFTER; n++) begin
            tone_error(SETTLE + BURST + n, TONE_PEAK_V, error);
            if ((error < 0 ? -error : error) > bound + 0.5) last_out = n;
        end
        recovery = last_out + 1;
    endtask

    // ------------------------------------------------------------------
    // Recorded input
    // ------------------------------------------------------------------

    // Each line of the input file holds the four channels' differential
    // inputs at one conversion's sample instant. The model converts them
    // from reset and writes its codes beside their conversion numbers.
    task automatic replay(string inputs, string path, int code_picked, string delays);
        int  source, sink, count;
        real v [CHANNELS];
        string header;
        trim = 3'(code_picked);
        foreach (dsel[ch]) dsel[ch] = 2'(delays.getc(ch) - "0");
        source = $fopen(inputs, "r");
        if (source == 0) $fatal(1, "cannot read %s", inputs);
        sink = $fopen(path, "w");
        if (sink == 0) $fatal(1, "cannot write %s", path);
        void'($fgets(header, source));
        $fdisplay(sink, "conversion code valid");
        restart();
        for (int n = 0; !$feof(source); n++) begin
            count = $fscanf(source, "%f %f %f %f\n", v[0], v[1], v[2], v[3]);
            if (count != 4) break;
            foreach (in_v[ch]) in_v[ch] = v[ch];
            @(negedge clk);
            $fdisplay(sink, "%0d %0d %0d", n, code, valid);
        end
        $fclose(source);
        $fclose(sink);
    endtask

    // ------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------

    initial begin
        string run, path;
        int    picked, recovery;
        real   power [8];
        real   bound;

        if (!$value$plusargs("run=%s", run)) run = "model";
        #1;

        if (run == "model" || run == "trim" || run == "trim_plain") begin
            trim_search(run != "trim_plain", picked, power);
            for (int k = 0; k < 8; k++) $display("trim_power_code%0d = %.6g", k, power[k]);
            $display("picked_code = %0d", picked);
            $display("picked_gain = %.6g", model.params.gain[picked]);
        end

        if (run == "model") begin
            if (!$value$plusargs("codes=%s", path)) path = "codes.txt";
            tone_record(picked, path);
        end

        if (run == "overload") begin
            if (!$value$plusargs("trim=%d", picked)) picked = 3;
            overload(picked, 0.8 * 1.2589, recovery, bound);
            $display("overload_bound_lsb = %.4g", bound);
            $display("recovery_plus2dbfs = %0d", recovery);
            overload(picked, 0.8 * 1.9953, recovery, bound);
            $display("recovery_plus6dbfs = %0d", recovery);
        end

        if (run == "replay") begin
            string inputs, delays;
            if (!$value$plusargs("inputs=%s", inputs)) inputs = "inputs.txt";
            if (!$value$plusargs("codes=%s", path)) path = "model_codes.txt";
            if (!$value$plusargs("trim=%d", picked)) picked = 4;
            if (!$value$plusargs("dsel=%s", delays)) delays = "0000";
            if ($test$plusargs("silent")) model.params = silent(model.params);
            replay(inputs, path, picked, delays);
        end

        $finish;
    end

endmodule
