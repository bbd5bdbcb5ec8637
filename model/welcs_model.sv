// ------------------------------------------------------------------
// welcs_model.sv   Real-number model of one Welcs channel
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module welcs_model
    import welcs_model_pkg::*;
#(
    parameter longint unsigned SEED    = 1,
    parameter int              HOLDOFF = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        in_v [CHANNELS],
    input  logic [1:0] dsel [CHANNELS],
    input  logic [2:0] trim,
    input  logic       tmode,
    output logic [7:0] code,
    output logic       valid,
    output logic       saturated,
    output real        error_lsb,
    output real        cm_lsb
);

    params_t params = ideal_params();

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) params = read_params(path);
    end

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    real         history [CHANNELS][3];
    real         a1, a2_next, a2;
    real         last_written;
    real         cm_last, cm_before;
    logic [14:0] lfsr;
    int          count;

    noise_t sampler_noise, cdac_noise, reset_noise, residue_noise;
    noise_t write1_noise, write2_noise, comp_noise, coin_noise, cm_noise;

    task automatic clear();
        foreach (history[ch, k]) history[ch][k] = 0.0;
        a1           = 0.0;
        a2_next      = 0.0;
        a2           = 0.0;
        last_written = 0.0;
        cm_last      = 0.0;
        cm_before    = 0.0;
        lfsr         = LFSR_SEED;
        count        = 0;
        code         = 8'h00;
        valid        = 1'b0;
        saturated    = 1'b0;
        error_lsb    = 0.0;
        cm_lsb       = 0.0;
        sampler_noise = noise_seed(SEED * 16 + 1);
        cdac_noise    = noise_seed(SEED * 16 + 2);
        reset_noise   = noise_seed(SEED * 16 + 3);
        residue_noise = noise_seed(SEED * 16 + 4);
        write1_noise  = noise_seed(SEED * 16 + 5);
        write2_noise  = noise_seed(SEED * 16 + 6);
        comp_noise    = noise_seed(SEED * 16 + 7);
        coin_noise    = noise_seed(SEED * 16 + 8);
        cm_noise      = noise_seed(SEED * 16 + 9);
    endtask

    initial clear();

    // ------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------

    task automatic convert();
        real        delayed [CHANNELS];
        real        q, charge, error, wrote, cm;
        logic [7:0] own, result;
        logic       tbit;

        // sample sum
        foreach (history[ch]) begin
            history[ch][2] = history[ch][1];
            history[ch][1] = history[ch][0];
            history[ch][0] = in_v[ch];
            delayed[ch]    = history[ch][delay_of(dsel[ch])];
        end
        q = sample_sum(delayed, gaussian(sampler_noise, params.sampler_lsb));

        // transfer of the stored residues, with the precharge and reset kT/C
        q += transfer(params, trim, a1, a2);
        q += gaussian(cdac_noise, params.cdac_lsb) + gaussian(reset_noise, params.reset_lsb);

        // eight decisions; in trim mode tbit replaces the last one in the CDAC
        if (tmode) lfsr = lfsr_next(lfsr);
        tbit   = lfsr[14];
        charge = q;
        for (int k = BITS - 1; k >= 0; k--) begin
            own[k]    = decision(params, k, charge, gaussian(comp_noise, params.comp_noise_v),
                                 uniform(coin_noise));
            result[k] = (tmode && k == 0) ? tbit : own[k];
            charge   -= result[k] ? weight(k) : -weight(k);
        end

        // residue, discarded on a saturated code
        error = residue(result, q);
        wrote = written(params, error, last_written, gaussian(residue_noise, params.residue_lsb));
        last_written = wrote;
        a2 = a2_next;
        if (is_saturated(own)) begin
            a1      = 0.0;
            a2_next = 0.0;
        end else begin
            a1      = wrote + gaussian(write1_noise, params.write_lsb);
            a2_next = wrote + gaussian(write2_noise, params.write_lsb);
        end

        // common mode of the node, which the comparator rejects
        cm = gaussian(cm_noise, params.sampler_lsb / 2.0) - params.cm_gain * (cm_last + cm_before);
        cm_before = cm_last;
        cm_last   = cm;

        code      = result;
        saturated = is_saturated(own);
        error_lsb = error;
        cm_lsb    = cm;
        valid     = (count >= HOLDOFF);
        if (count < HOLDOFF) count++;
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n) clear();
        else        convert();

endmodule
