// Test of the ANKRA model's line network: three lossy T-sections between 50 ohm ends against a hand result.
`timescale 1ns / 1ps

module model_line_tb;
    real zero = 0.0, carrier = 5.0e9, out_re, out_im;
    real s21_re, s21_im;

    ankra dut (
        .rfin_re(zero), .rfin_im(zero), .carrier_hz(carrier), .en(1'b0), .mode(1'b0),
        .rfout_re(out_re), .rfout_im(out_im));

    // HAND RESULT AT 5 GHZ
    // w = 3.1416e10 rad/s. A section: Z = (1.5 + j47.124) || 1120.5
    // = 3.4684 + j46.915 ohm, Y = j0.018850 S, ZY = -0.88433 + j0.065378.
    // T-section: A = 1 + ZY/2 = 0.55783 + j0.032689, B = Z (1 + ZY/4)
    // = 1.9348 + j36.600, Z_I = sqrt(B/Y) = 44.080 - j1.1643 ohm,
    // gamma = acosh(A) = 0.039363 + j0.97954 (0.34 dB a section).
    // Three: cosh(3 gamma) = -0.98631 + j0.023859, sinh(3 gamma) = -0.11593
    // + j0.20298. S21 = 2 / (2 cosh + Z_I sinh / 50 + 50 sinh / Z_I)
    // = -0.86890 - j0.17947 (-1.039 dB, -168.33 degrees).
    localparam real HAND_RE = -0.86890, HAND_IM = -0.17947;

    initial begin
        #1;
        dut.gate_line_s21(2, 5.0e9, 0, s21_re, s21_im);
        $display("gate line S21 = %.5f %+.5fj, hand %.5f %+.5fj", s21_re, s21_im, HAND_RE, HAND_IM);
        if (s21_re != s21_re || s21_im != s21_im || $abs(s21_re - HAND_RE) > 2e-5 || $abs(s21_im - HAND_IM) > 2e-5)
            $fatal(1, "FAIL: the model's line differs from the hand result");
        $display("PASS");
        $finish;
    end
endmodule
