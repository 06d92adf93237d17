// Self-checking test of the ANKRA model's EN and MODE behaviour at 5 GHz; any unknown output fails it.
`timescale 1ns / 1ps

module model_states_tb;
    // The model's own 5 GHz gains from tests/cases/model_tt.txt; the line
    // test holds the network that makes them to a hand result.
    localparam real HG_DB = 10.033, LP_DB = 5.418, TOLERANCE_DB = 0.01;
    localparam real OFF_BELOW_DB = -20.0;

    real in_re = 1.0e-3, in_im = 0.0, carrier = 5.0e9, out_re, out_im;
    logic en = 1'b0, mode = 1'b1;
    real t_wake, t_mode, t_off;
    integer errors = 0, samples = 0;
    bit expect_unknown = 0;

    ankra dut (
        .rfin_re(in_re), .rfin_im(in_im), .carrier_hz(carrier), .en(en), .mode(mode),
        .rfout_re(out_re), .rfout_im(out_im));

    function automatic real gain_db;
        return 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / in_re);
    endfunction

    task automatic expect_gain(input string what, input real wanted_db);
        real got;
        got = gain_db();
        if (out_re != out_re || $abs(got - wanted_db) > TOLERANCE_DB) begin
            $display("FAIL at %.2f ns: %s: %.3f dB, expected %.3f dB", $realtime, what, got, wanted_db);
            errors++;
        end
    endtask

    task automatic expect_off(input string what);
        if (out_re != out_re || gain_db() > OFF_BELOW_DB) begin
            $display("FAIL at %.2f ns: %s: %.3f dB, expected the off level under %.0f dB",
                     $realtime, what, gain_db(), OFF_BELOW_DB);
            errors++;
        end
    endtask

    // MONITOR
    // Every nanosecond, a quarter past: an unknown (NaN) output fails unless
    // an input is unknown
    initial begin
        #0.25;
        forever begin
            samples++;
            if ((out_re != out_re || out_im != out_im) != expect_unknown) begin
                if (expect_unknown) $display("FAIL at %.2f ns: output known with EN unknown", $realtime);
                else $display("FAIL at %.2f ns: output unknown", $realtime);
                errors++;
            end
            #1;
        end
    end

    initial begin
        t_wake = dut.p[dut.T_WAKE] * 1.0e9;
        t_mode = dut.p[dut.T_MODE] * 1.0e9;
        t_off = dut.p[dut.T_OFF] * 1.0e9;
        #100;
        expect_off("EN low from the start");

        // WAKE-UP
        en = 1'b1;
        #(t_wake - 5.0);
        expect_off("EN high, before the wake-up time");
        #10;
        expect_gain("high gain after the wake-up time", HG_DB);

        // MODE BOTH WAYS
        mode = 1'b0;
        #(t_mode - 5.0);
        expect_gain("MODE low, before the mode time", HG_DB);
        #10;
        expect_gain("low power after the mode time", LP_DB);
        mode = 1'b1;
        #(t_mode + 5.0);
        expect_gain("high gain again", HG_DB);

        // A SHORT MODE PULSE IS VOID
        mode = 1'b0;
        #(t_mode / 2.0);
        mode = 1'b1;
        #(t_mode + 5.0);
        expect_gain("high gain through a short MODE pulse", HG_DB);

        // OFF
        en = 1'b0;
        #(t_off - 5.0);
        expect_gain("EN low, before the off time", HG_DB);
        #10;
        expect_off("off after the off time");

        // WAKE INTO LOW POWER
        mode = 1'b0;
        en = 1'b1;
        #(t_wake + 5.0);
        expect_gain("low power straight from off", LP_DB);

        // UNKNOWN EN
        // changed three quarters past, clear of the monitor
        #($ceil($realtime) + 0.75 - $realtime);
        expect_unknown = 1;
        en = 1'bx;
        #10;
        en = 1'b1;
        expect_unknown = 0;
        #10;
        expect_gain("low power after EN known again", LP_DB);

        if (errors || samples < 1000) $fatal(1, "FAIL: %0d errors in %0d samples", errors, samples);
        $display("PASS: %0d samples", samples);
        $finish;
    end
endmodule
