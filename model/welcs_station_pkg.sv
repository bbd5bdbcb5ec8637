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
    // Band-pass, 2.0 to 3.33 MHz
    // ------------------------------------------------------------------

    // Windowed-sinc FIR. The shaped noise just outside the band is about
    // 30 times the in-band level, so a low-order IIR lets it through and
    // biases the trim towards low |G|. A Blackman window gives about 74 dB
    // of stop band with a 0.35 MHz transition.
    localparam int TAPS = 255;

    typedef struct {
        real coefficient [TAPS];
        real delay [TAPS];
        int  head;
    } bandpass_t;

    function automatic real sinc(real x);
        return (x == 0.0) ? 1.0 : $sin(PI * x) / (PI * x);
    endfunction

    function automatic bandpass_t bandpass();
        bandpass_t f;
        real       middle = (TAPS - 1) / 2.0;
        real       window, m;
        for (int n = 0; n < TAPS; n++) begin
            m = n - middle;
            window = 0.42 - 0.5 * $cos(2.0 * PI * n / (TAPS - 1)) + 0.08 * $cos(4.0 * PI * n / (TAPS - 1));
            f.coefficient[n] = window * (2.0 * BAND_HIGH / FS * sinc(2.0 * BAND_HIGH / FS * m)
                                       - 2.0 * BAND_LOW / FS * sinc(2.0 * BAND_LOW / FS * m));
            f.delay[n] = 0.0;
        end
        f.head = 0;
        return f;
    endfunction

    function automatic void bandpass_push(ref bandpass_t f, input real x);
        f.head = (f.head == TAPS - 1) ? 0 : f.head + 1;
        f.delay[f.head] = x;
    endfunction

    // Output for the newest sample pushed
    function automatic real bandpass_output(ref bandpass_t f);
        real y = 0.0;
        int  index = f.head;
        for (int n = 0; n < TAPS; n++) begin
            y += f.coefficient[n] * f.delay[index];
            index = (index == 0) ? TAPS - 1 : index - 1;
        end
        return y;
    endfunction

endpackage
