// Test of the ANKRA model's noise: its power against the noise figure, and the seed.
`timescale 1ns / 1ps

module model_noise_tb;
    localparam real BANDWIDTH = 1.0e9, R0 = 50.0, K_BOLTZMANN = 1.380649e-23, T0 = 290.0;
    localparam integer SAMPLES = 4000;

    real in_re = 0.0, in_im = 0.0, carrier = 5.0e9;
    real a_re, a_im, b_re, b_im, c_re, c_im;
    real power, expected, gain2, f_noise;
    integer differ_b = 0, differ_c = 0;

    ankra #(.SEED(7), .NOISE_BW_HZ(BANDWIDTH)) first (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(1'b1), .mode(1'b1),
        .rfout_re(a_re), .rfout_im(a_im));
    ankra #(.SEED(7), .NOISE_BW_HZ(BANDWIDTH)) same_seed (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(1'b1), .mode(1'b1),
        .rfout_re(b_re), .rfout_im(b_im));
    ankra #(.SEED(8), .NOISE_BW_HZ(BANDWIDTH)) other_seed (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(1'b1), .mode(1'b1),
        .rfout_re(c_re), .rfout_im(c_im));

    // E|y|^2 = |S21|^2 2 R0 k T0 B (F - 1), F at 5 GHz from the file
    initial begin
        #1;
        gain2 = first.gain_r[0] ** 2 + first.gain_i[0] ** 2;
        f_noise = 10.0 ** (first.p[first.NF_DB + 1] / 10.0);
        expected = gain2 * 2.0 * R0 * K_BOLTZMANN * T0 * BANDWIDTH * (f_noise - 1.0);
        power = 0.0;
        for (int n = 0; n < SAMPLES; n++) begin
            in_re = (n % 2) * 1.0e-15;              // a new input sample each time
            #1;
            power += (a_re * a_re + a_im * a_im) / SAMPLES;
            if (a_re != b_re || a_im != b_im) differ_b++;
            if (a_re != c_re) differ_c++;
        end
        $display("noise power %.4g V^2, expected %.4g V^2; same seed differs %0d times, other seed %0d",
                 power, expected, differ_b, differ_c);
        if (power != power || power < 0.9 * expected || power > 1.1 * expected)
            $fatal(1, "FAIL: noise power off by more than 10 %%");
        if (differ_b != 0 || differ_c < SAMPLES / 2)
            $fatal(1, "FAIL: the seed does not set the noise");
        $display("PASS");
        $finish;
    end
endmodule
