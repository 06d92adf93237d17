// Agreement bench of the ANKRA model: S21 over the band in both modes, then two tones for IIP3.
`timescale 1ns / 1ps

module model_tb;

    localparam real R0 = 50.0;
    localparam real PI = 3.14159265358979;
    localparam real TONE_DBM = -30.0;            // each of the two tones
    localparam real SPACING_HZ = 10.0e6;
    localparam integer SAMPLES = 64;             // one period of the spacing

    real in_re = 0.0, in_im = 0.0, carrier = 5.0e9;
    real hg_re, hg_im, lp_re, lp_im;

    ankra high_gain (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(1'b1), .mode(1'b1),
        .rfout_re(hg_re), .rfout_im(hg_im));
    ankra low_power (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(1'b1), .mode(1'b0),
        .rfout_re(lp_re), .rfout_im(lp_im));

    function automatic real db(input real re, im);
        return 20.0 * $log10($sqrt(re * re + im * im));
    endfunction

    real amplitude, f, iip3_hg, iip3_lp;
    real fund_re [0:1], fund_im [0:1], im3_re [0:1], im3_im [0:1];
    real x, phase, y_re, y_im;

    initial begin
        // both copies awake and settled
        #100000;

        // S21
        amplitude = 1.0e-3;
        for (int k = 0; k <= 40; k++) begin
            carrier = 3.0e9 + k * 0.1e9;
            in_re = amplitude;
            #1;
            $display("s21 %.4e %.6f %.6f", carrier,
                     db(hg_re / amplitude, hg_im / amplitude), db(lp_re / amplitude, lp_im / amplitude));
        end

        // TWO TONES AT 5 GHZ
        // Envelope of two equal tones at +-SPACING/2: 2 A cos(w t). Bins 1
        // and 3 of one period hold a tone and its third-order product.
        carrier = 5.0e9;
        amplitude = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));
        for (int m = 0; m < 2; m++) begin
            fund_re[m] = 0.0;  fund_im[m] = 0.0;  im3_re[m] = 0.0;  im3_im[m] = 0.0;
        end
        for (int n = 0; n < SAMPLES; n++) begin
            phase = 2.0 * PI * n / SAMPLES;
            in_re = 2.0 * amplitude * $cos(phase);
            in_im = 0.0;
            #1;
            for (int m = 0; m < 2; m++) begin
                y_re = m == 0 ? hg_re : lp_re;
                y_im = m == 0 ? hg_im : lp_im;
                fund_re[m] += (y_re * $cos(phase) + y_im * $sin(phase)) / SAMPLES;
                fund_im[m] += (y_im * $cos(phase) - y_re * $sin(phase)) / SAMPLES;
                im3_re[m] += (y_re * $cos(3.0 * phase) + y_im * $sin(3.0 * phase)) / SAMPLES;
                im3_im[m] += (y_im * $cos(3.0 * phase) - y_re * $sin(3.0 * phase)) / SAMPLES;
            end
        end
        iip3_hg = TONE_DBM + (db(fund_re[0], fund_im[0]) - db(im3_re[0], im3_im[0])) / 2.0;
        iip3_lp = TONE_DBM + (db(fund_re[1], fund_im[1]) - db(im3_re[1], im3_im[1])) / 2.0;
        $display("iip3_hg_dbm = %.3f", iip3_hg);
        $display("iip3_lp_dbm = %.3f", iip3_lp);
        $finish;
    end
endmodule
