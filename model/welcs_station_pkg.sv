// ------------------------------------------------------------------
// welcs_station_pkg.sv   Band-pass filter of the test equipment
// ------------------------------------------------------------------

`timescale 1ns / 1ps

package welcs_station_pkg;

    localparam real FS        = 16.0e6;
    localparam real BAND_LOW  = 2.0e6;
    localparam real BAND_HIGH = 3.3333e6;
    localparam real PI        = 3.14159265358979;

    // ------------------------------------------------------------------
    // Biquads
    // ------------------------------------------------------------------

    typedef struct {
        real b0, b1, b2, a1, a2;
        real x1, x2, y1, y2;
    } biquad_t;

    // Bilinear second-order sections after the audio-EQ cookbook
    function automatic biquad_t biquad(bit highpass, real corner, real quality);
        biquad_t s;
        real w0    = 2.0 * PI * corner / FS;
        real alpha = $sin(w0) / (2.0 * quality);
        real a0    = 1.0 + alpha;
        real c     = $cos(w0);
        if (highpass) begin
            s.b0 = (1.0 + c) / 2.0 / a0;
            s.b1 = -(1.0 + c) / a0;
        end else begin
            s.b0 = (1.0 - c) / 2.0 / a0;
            s.b1 = (1.0 - c) / a0;
        end
        s.b2 = s.b0;
        s.a1 = -2.0 * c / a0;
        s.a2 = (1.0 - alpha) / a0;
        s.x1 = 0.0;
        s.x2 = 0.0;
        s.y1 = 0.0;
        s.y2 = 0.0;
        return s;
    endfunction

    function automatic real biquad_step(ref biquad_t s, input real x);
        real y = s.b0 * x + s.b1 * s.x1 + s.b2 * s.x2 - s.a1 * s.y1 - s.a2 * s.y2;
        s.x2 = s.x1;
        s.x1 = x;
        s.y2 = s.y1;
        s.y1 = y;
        return y;
    endfunction

    // ------------------------------------------------------------------
    // Band-pass, 2.0 to 3.33 MHz
    // ------------------------------------------------------------------

    // Fourth-order Butterworth high-pass at the lower edge, then the same
    // low-pass at the upper edge
    typedef struct {
        biquad_t stage [4];
    } bandpass_t;

    function automatic bandpass_t bandpass();
        bandpass_t f;
        f.stage[0] = biquad(1'b1, BAND_LOW,  0.5411961);
        f.stage[1] = biquad(1'b1, BAND_LOW,  1.3065630);
        f.stage[2] = biquad(1'b0, BAND_HIGH, 0.5411961);
        f.stage[3] = biquad(1'b0, BAND_HIGH, 1.3065630);
        return f;
    endfunction

    function automatic real bandpass_step(ref bandpass_t f, input real x);
        real y = x;
        for (int k = 0; k < 4; k++) y = biquad_step(f.stage[k], y);
        return y;
    endfunction

endpackage
