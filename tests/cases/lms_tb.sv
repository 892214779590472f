// lms testbench

`timescale 1ps / 1ps

module lms_tb;

    localparam int PERIOD = 10000;
    localparam real LSB_PS = 12.0;
    localparam real TRIM_STEP_PS = 3.4;

    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        sign_q = 1'b0;
    logic [15:0] residue_q = '0;
    logic        valid = 1'b0;
    logic [15:0] f = 16'h3333;
    logic [3:0]  mu_fine = 4'd10;
    logic [3:0]  mu_coarse = 4'd5;
    logic        run = 1'b0;
    logic        centre = 1'b0;
    logic [16:0] gain_load = 17'd65536;
    logic [2:0]  gain_tag = '0;
    logic        coarse = 1'b0;
    logic [5:0]  trim_load = 6'd32;
    logic [2:0]  trim_tag = '0;
    logic [16:0] gain;
    logic [5:0]  trim;
    logic        cal_fail;
    logic        settled;

    // synthetic DTC and loop
    real    ideal_gain = 80.0;
    real    offset_ps = 0.0;
    real    trim_sum;
    real    noise_ps = 6.0;
    real    loop_pole = 0.83;
    real    tracked = 0.0;
    real    residue_last = 0.0;
    longint acc = 0;

    int checks = 0;
    int errors = 0;

    lms dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic real gaussian();
        real sum = 0.0;
        for (int k = 0; k < 12; k++) sum += $urandom_range(1000000) / 1000000.0;
        return sum - 6.0;
    endfunction

    function automatic real gain_now();
        return gain / 1024.0;
    endfunction

    // Give one residue and the sign of the edge that its code delayed, as fracn does
    // on the falling edge. The loop tracks the slow part of the DTC error, so the
    // bbpd sees the gain error times the residue through the loop's high-pass.
    task automatic edge_pair();
        real residue, error_ps;

        acc = (acc + f) & 64'hFFFF;
        residue = acc / 65536.0;
        tracked = loop_pole * (tracked + residue - residue_last);
        residue_last = residue;
        error_ps = (gain_now() - ideal_gain) * LSB_PS * tracked
                 + offset_ps - TRIM_STEP_PS * (real'(trim) - 32.0) + noise_ps * gaussian();
        #(PERIOD / 2);
        fb = 1'b0;
        sign_q = error_ps > 0.0;
        residue_q = 16'(acc);
        valid = 1'b1;
        #(PERIOD / 2);
        fb = 1'b1;
    endtask

    task automatic run_edges(input int edges);
        repeat (edges) edge_pair();
    endtask

    task automatic load_gain(input real value, input bit from_coarse);
        gain_load = 17'($rtoi(value * 1024.0));
        coarse = from_coarse;
        gain_tag = gain_tag + 3'd1;
        edge_pair();
        edge_pair();
    endtask

    // Calibrate from a start gain and check the gain error at the end.
    task automatic calibrate(input string label, input logic [15:0] word, input real ideal, input real start,
                             input int edges, input real tolerance_pct);
        real error_pct;
        f = word;
        ideal_gain = ideal;
        run = 1'b1;
        load_gain(start, 1'b1);
        run_edges(4096);
        verify(settled, $sformatf("%s: coarse phase not over after 4096 updates", label));
        run_edges(edges);
        error_pct = 100.0 * (gain_now() - ideal) / ideal;
        $display("%s: gain %.4f against %.4f (%.3f %%), cal_fail %b", label, gain_now(), ideal, error_pct, cal_fail);
        verify(error_pct < tolerance_pct && error_pct > -tolerance_pct,
               $sformatf("%s: gain error %.3f %%", label, error_pct));
    endtask

    // Load a gain at the fine step and check the gain error at the end.
    task automatic track(input string label, input logic [15:0] word, input real ideal, input real start,
                         input logic [3:0] mu, input int edges, input real tolerance_pct);
        real error_pct;
        f = word;
        ideal_gain = ideal;
        mu_fine = mu;
        run = 1'b1;
        load_gain(start, 1'b0);
        run_edges(edges);
        error_pct = 100.0 * (gain_now() - ideal) / ideal;
        $display("%s: gain %.4f against %.4f (%.3f %%)", label, gain_now(), ideal, error_pct);
        verify(error_pct < tolerance_pct && error_pct > -tolerance_pct,
               $sformatf("%s: gain error %.3f %%", label, error_pct));
        mu_fine = 4'd10;
    endtask

    initial begin
        int window_before;

        #1;
        rst_n = 1'b0;
        #(3 * PERIOD);
        verify(gain == 17'd65536 && trim == 6'd32 && !cal_fail && !settled, "outputs during reset");
        verify(!$isunknown(gain) && !$isunknown(trim) && !$isunknown(cal_fail) && !$isunknown(settled),
               "unknown output during reset");
        rst_n = 1'b1;
        fb = 1'b1;

        // hold the gain while run is low
        offset_ps = 0.0;
        ideal_gain = 40.0;
        run_edges(500);
        verify(gain == 17'd65536, "gain moved with run low");

        // converge on balanced words from both sides
        calibrate("f 3333, gain 64 to 80.3", 16'h3333, 80.3, 64.0, 8000, 0.5);
        verify(!cal_fail, "cal_fail set on a good calibration");
        calibrate("f 5555, gain 100 to 50.2", 16'h5555, 50.2, 100.0, 8000, 0.5);
        calibrate("f 8001 near one half, gain 30 to 70.7", 16'h8001, 70.7, 30.0, 8000, 0.5);
        offset_ps = 3.0;
        calibrate("f 3333 with a 3 ps offset, gain 64 to 110.4", 16'h3333, 110.4, 64.0, 8000, 0.5);
        offset_ps = 0.0;

        // A gain that is too high makes large residues late, so a fine update must lower it.
        f = 16'h3333;
        ideal_gain = 60.0;
        noise_ps = 0.0;
        load_gain(64.0, 1'b0);
        run_edges(300);
        $display("fine step from 64 with the ideal at 60: gain %.4f", gain_now());
        verify(gain_now() < 64.0 - 100.0 / 1024.0, $sformatf("gain %.4f did not fall towards 60", gain_now()));
        ideal_gain = 68.0;
        load_gain(64.0, 1'b0);
        run_edges(300);
        verify(gain_now() > 64.0 + 100.0 / 1024.0, $sformatf("gain %.4f did not rise towards 68", gain_now()));
        noise_ps = 6.0;

        // Track a stale gain at near-integer words through the high-pass. Only the edges
        // after each wrap inform the update, so the error must fall by a tenth.
        track("f 600, gain 2 % high", 16'd600, 90.5, 92.3, 4'd10, 30000, 1.8);
        track("f 600, gain 2 % low", 16'd600, 90.5, 88.7, 4'd10, 30000, 1.8);
        track("f 16, gain 2 % high, step 2^-6", 16'd16, 77.0, 78.5, 4'd6, 20000, 1.75);
        track("f fff0, gain 2 % low, step 2^-6", 16'hFFF0, 85.0, 83.3, 4'd6, 20000, 1.8);
        verify(!cal_fail, "cal_fail set on a near-integer word");

        // hold a good gain at a near-integer word against a bbpd offset
        offset_ps = 20.0;
        track("f 16, 20 ps offset", 16'd16, 77.0, 77.0, 4'd10, 20000, 0.3);
        offset_ps = 0.0;

        // set cal_fail when the ideal gain lies above 127, and at the other limit
        calibrate("f 3333, ideal 140", 16'h3333, 140.0, 64.0, 2048, 10.0);
        verify(gain == 17'd130048, $sformatf("gain %.4f not held at 127.0", gain_now()));
        verify(cal_fail, "cal_fail not set with the ideal gain at 140");
        calibrate("f 3333, DTC polarity swapped", 16'h3333, -20.0, 64.0, 2048, 1000.0);
        verify(gain <= 17'd32, $sformatf("gain %.4f not held within a coarse step of 0", gain_now()));
        verify(cal_fail, "cal_fail not set with a swapped DTC polarity");
        calibrate("f 3333, ideal 126.5", 16'h3333, 126.5, 64.0, 2048, 0.5);
        load_gain(64.0, 1'b1);
        verify(!cal_fail, "cal_fail not cleared by a coarse restart");

        // hold the gain and the failure timer at f = 0
        calibrate("f 3333, ideal 140 again", 16'h3333, 140.0, 64.0, 1000, 10.0);
        #1;
        window_before = dut.window_count;
        f = 16'h0000;
        ideal_gain = 10.0;
        run_edges(3000);
        verify(gain == 17'd130048, "gain moved at f = 0");
        verify(dut.window_count == window_before, $sformatf("failure timer ran at f = 0 (%0d to %0d)", window_before, dut.window_count));
        f = 16'h3333;
        ideal_gain = 140.0;
        run_edges(100);
        verify(cal_fail, "failure window not resumed after f = 0");

        // Centre the bbpd on offsets of either sign. The gain is made ideal first, because a large
        // gain-error pattern moves the point where the signs balance away from the offset itself.
        run = 1'b0;
        f = 16'h3333;
        noise_ps = 10.0;
        ideal_gain = gain_now();
        for (int side = 0; side < 2; side++) begin
            offset_ps = side ? -45.0 : 45.0;
            centre = 1'b1;
            run_edges(256 * 39);

            // the trim fraction is dithered, so judge the mean code over a window
            trim_sum = 0;
            repeat (256) begin
                edge_pair();
                trim_sum += trim;
            end
            $display("bbpd offset %.0f ps: mean trim %.2f", offset_ps, trim_sum / 256.0);
            verify(trim_sum / 256.0 >= 32.0 + (side ? -15.0 : 11.0) && trim_sum / 256.0 <= 32.0 + (side ? -11.0 : 15.0),
                   $sformatf("mean trim %.2f for an offset of %.0f ps", trim_sum / 256.0, offset_ps));
        end
        centre = 1'b0;
        offset_ps = 80.0;
        run_edges(2000);
        verify(trim >= 6'd17 && trim <= 6'd21, "trim moved with centre low");

        // load the trim and saturate it
        trim_load = 6'd60;
        trim_tag = trim_tag + 3'd1;
        run_edges(2);
        verify(trim == 6'd60, "trim load not taken");
        offset_ps = 200.0;
        centre = 1'b1;
        run_edges(256 * 8);
        verify(trim == 6'd63, $sformatf("trim %0d, expected to stop at 63", trim));
        centre = 1'b0;

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
