// ------------------------------------------------------------------
// welcs_model_pkg.sv   Conversion equations of the Welcs channel
// ------------------------------------------------------------------

`timescale 1ns / 1ps

package welcs_model_pkg;

    // ------------------------------------------------------------------
    // Scale
    // ------------------------------------------------------------------

    // Every charge is held in LSB of the summed input (6.25 mV differential),
    // so code - 127.5 equals the node charge within half an LSB.
    localparam real LSB_V     = 6.25e-3;
    localparam real MID_CODE  = 127.5;
    localparam int  CHANNELS  = 4;
    localparam int  BITS      = 8;

    // The conveyor clips near 24 LSB of residue (design review R7), which
    // only bounds the carry-over of a discarded overload residue.
    localparam real RESIDUE_CLIP = 24.0;

    // ------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------

    typedef struct {
        real gain [8];           // a1 path per trim code
        real ratio;              // a2 path over a1 path
        real carry;              // share of a written residue left in the next
        real cm_gain;            // common-mode charge gain of the residue path
        real sampler_lsb;        // sampler kT/C, rms per conversion
        real cdac_lsb;           // CDAC precharge kT/C
        real reset_lsb;          // node reset kT/C
        real residue_lsb;        // conveyor and output reset, common to a1 and a2
        real write_lsb;          // write switch kT/C, own to each pair
        real comp_noise_v;       // comparator noise at the node, rms
        real comp_offset_v;
        real comp_window_v;      // full width of the undecided window
        real node_lsb_v [8];     // node voltage of one LSB at the decision of bit k
    } params_t;

    function automatic params_t ideal_params();
        params_t p;
        foreach (p.gain[k]) p.gain[k] = -1.0;
        p.ratio         = 1.0;
        p.carry         = 0.0;
        p.cm_gain       = 0.0;
        p.sampler_lsb   = 0.0;
        p.cdac_lsb      = 0.0;
        p.reset_lsb     = 0.0;
        p.residue_lsb   = 0.0;
        p.write_lsb     = 0.0;
        p.comp_noise_v  = 0.0;
        p.comp_offset_v = 0.0;
        p.comp_window_v = 0.0;
        foreach (p.node_lsb_v[k]) p.node_lsb_v[k] = 2.5e-3;
        return p;
    endfunction

    // Same parameters without noise, to set beside a noiseless transient
    function automatic params_t silent(params_t p);
        p.sampler_lsb  = 0.0;
        p.cdac_lsb     = 0.0;
        p.reset_lsb    = 0.0;
        p.residue_lsb  = 0.0;
        p.write_lsb    = 0.0;
        p.comp_noise_v = 0.0;
        return p;
    endfunction

    // One "name value" pair a line; gain and node_lsb_v are read as gain0 .. gain7
    function automatic params_t read_params(string path);
        params_t p = ideal_params();
        int      file, count, index;
        string   name;
        real     value;
        int      seen = 0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the model parameters %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) continue;
            seen++;
            if (name.len() == 5 && name.substr(0, 3) == "gain") begin
                index = int'(name.getc(4)) - 48;
                p.gain[index] = value;
            end else if (name.len() == 11 && name.substr(0, 9) == "node_lsb_v") begin
                index = int'(name.getc(10)) - 48;
                p.node_lsb_v[index] = value;
            end else case (name)
                "ratio":         p.ratio         = value;
                "carry":         p.carry         = value;
                "cm_gain":       p.cm_gain       = value;
                "sampler_lsb":   p.sampler_lsb   = value;
                "cdac_lsb":      p.cdac_lsb      = value;
                "reset_lsb":     p.reset_lsb     = value;
                "residue_lsb":   p.residue_lsb   = value;
                "write_lsb":     p.write_lsb     = value;
                "comp_noise_v":  p.comp_noise_v  = value;
                "comp_offset_v": p.comp_offset_v = value;
                "comp_window_v": p.comp_window_v = value;
                default: $fatal(1, "unknown model parameter %s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (seen < 27) $fatal(1, "%s holds %0d parameters, not all of them", path, seen);
        return p;
    endfunction

    // ------------------------------------------------------------------
    // Seeded noise
    // ------------------------------------------------------------------

    // xorshift64* with a Box-Muller pair; each noise source keeps its own state
    typedef struct {
        longint unsigned state;
        real             spare;
        bit              has_spare;
    } noise_t;

    function automatic noise_t noise_seed(longint unsigned seed);
        noise_t n;
        n.state     = (seed == 0) ? 64'h9e3779b97f4a7c15 : seed;
        n.spare     = 0.0;
        n.has_spare = 1'b0;
        return n;
    endfunction

    function automatic real uniform(ref noise_t n);
        longint unsigned x = n.state;
        x ^= x >> 12;
        x ^= x << 25;
        x ^= x >> 27;
        n.state = x;
        x = x * 64'h2545f4914f6cdd1d;
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(ref noise_t n, input real sigma);
        real u1, u2, radius;
        if (n.has_spare) begin
            n.has_spare = 1'b0;
            return sigma * n.spare;
        end
        u1 = uniform(n);
        u2 = uniform(n);
        radius = $sqrt(-2.0 * $ln(u1));
        n.spare = radius * $sin(2.0 * 3.14159265358979 * u2);
        n.has_spare = 1'b1;
        return sigma * radius * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // ------------------------------------------------------------------
    // Trim-mode LFSR, x^15 + x^14 + 1, seed 1, bit 14 out
    // ------------------------------------------------------------------

    localparam logic [14:0] LFSR_SEED = 15'h0001;

    function automatic logic [14:0] lfsr_next(logic [14:0] lfsr);
        return {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    endfunction

    // ------------------------------------------------------------------
    // Sample sum
    // ------------------------------------------------------------------

    // Delay of a channel from its dsel pins (3 acts as 2)
    function automatic int delay_of(logic [1:0] dsel);
        return (dsel == 2'd3) ? 2 : int'(dsel);
    endfunction

    // Node charge from the four delayed samples (mean of the channels, in
    // LSB) with the sampler's kT/C
    function automatic real sample_sum(real delayed [CHANNELS], real kt_noise);
        real sum = 0.0;
        foreach (delayed[ch]) sum += delayed[ch];
        return sum / (CHANNELS * LSB_V) + kt_noise;
    endfunction

    // ------------------------------------------------------------------
    // Transfer
    // ------------------------------------------------------------------

    // Charge that a1(n-1) and the reversed a2(n-2) return to the node
    function automatic real transfer(params_t p, logic [2:0] trim, real a1, real a2);
        return p.gain[trim] * (a1 - p.ratio * a2);
    endfunction

    // ------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------

    // Weight of bit k in LSB, subtracted with the decision's sign
    function automatic real weight(int k);
        return (k == 0) ? 0.5 : real'(1 << (k - 1));
    endfunction

    // Comparator on the node voltage of charge q at the decision of bit k.
    // Inside the undecided window the outcome is a coin toss.
    function automatic bit decision(params_t p, int k, real q, real noise_v, real coin);
        real v = q * p.node_lsb_v[k] + p.comp_offset_v + noise_v;
        if (2.0 * (v < 0 ? -v : v) < p.comp_window_v) return coin < 0.5;
        return v > 0.0;
    endfunction

    // ------------------------------------------------------------------
    // Residue
    // ------------------------------------------------------------------

    // Code charge minus node charge, the quantization error
    function automatic real residue(logic [7:0] code, real q);
        return (real'(code) - MID_CODE) - q;
    endfunction

    function automatic real clip(real value, real limit);
        if (value > limit)  return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // Charge on the conveyor output at the end of the write, with the share
    // of the last written residue that the output reset left behind
    function automatic real written(params_t p, real error, real last_written, real noise);
        return clip(error + p.carry * last_written, RESIDUE_CLIP) + noise;
    endfunction

    function automatic bit is_saturated(logic [7:0] own);
        return (own == 8'h00) || (own == 8'hff);
    endfunction

endpackage
