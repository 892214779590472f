// pll_ctrl testbench around a frequency model of the loop

`timescale 1ps / 1fs

module pll_ctrl_tb;

    localparam int PERIOD = 10000;
    localparam real VDD = 1.8;
    int loads_apart[4] = '{20, 40, 60, 100};

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        sign = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [3:0]  band;
    logic        hold;
    logic        hsel;
    logic [2:0]  p;
    logic [6:0]  code;
    logic [3:0]  span_trim;
    logic [5:0]  bbpd_trim;
    logic        locked;
    logic        cal_fail;

    // loop model
    real f_vco = 1.0e9;
    real vctrl = 0.9;
    real band_scale = 1.0;
    real lsb_ps = 12.0;
    real offset_ps = 45.0;
    real noise_ps = 6.0;
    real tracked = 0.0;
    real residue_last = 0.0;
    bit  fb_running = 1'b1;

    int checks = 0;
    int errors = 0;
    int cycle = 0;
    bit [15:0] states_seen;
    bit locked_wrong = 1'b0;

    pll_ctrl dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 30) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    always #(PERIOD / 2) ref_clk = !ref_clk;

    // Bands fall from 1.85 GHz by 0.9224 a band, and each tunes +-22 % across the window.
    function automatic real ring(input logic [3:0] b, input real v);
        return band_scale * 1.85e9 * (0.9224 ** b) * (1.0 + 0.45 * (v - 0.9) / 0.9);
    endfunction

    function automatic real word();
        return dut.fb_n + dut.fb_f / 65536.0;
    endfunction

    // Hold pulls vctrl to its bracket level, and the closed loop pulls the ring onto the
    // target inside the control window, so lock is a matter of frequency here.
    always @(posedge ref_clk) begin
        real goal;
        cycle++;
        if (hold) begin
            vctrl = vctrl + 0.1 * ((hsel ? 2.0 * VDD / 3.0 : VDD / 3.0) - vctrl);
            f_vco = ring(band, vctrl);
        end else begin
            goal = word() * 1.0e8;
            if (goal > ring(band, 1.5)) goal = ring(band, 1.5);
            if (goal < ring(band, 0.3)) goal = ring(band, 0.3);
            f_vco = f_vco + 0.05 * (goal - f_vco);
            if (f_vco - goal < 1.0 && goal - f_vco < 1.0) f_vco = goal;
        end
        states_seen[dut.state] = 1'b1;
        if (locked && (dut.state != 4'd7 || dut.fb_n != dut.program_n || dut.fb_f != dut.program_f)) locked_wrong = 1'b1;
    end

    // Each fb edge comes one average divider period after the last. The bbpd sees the
    // DTC gain error on the residue of the edge, through the loop's high-pass.
    initial begin
        real residue, error_ps;
        #(PERIOD / 3);
        forever begin
            if (fb_running) fb = 1'b1;
            #1;
            residue = dut.accumulator.residue_5 / 65536.0;
            tracked = 0.83 * (tracked + residue - residue_last);
            residue_last = residue;
            error_ps = (dut.gain / 1024.0 - 1.0e12 / f_vco / (lsb_ps * span_scale())) * lsb_ps
                       * span_scale() * tracked + offset_ps - 3.4 * (real'(bbpd_trim) - 32.0) + noise_ps * gaussian();
            #(300);
            sign = error_ps > 0.0;
            #(1.0e12 * word() / f_vco / 2.0 - 301);
            fb = 1'b0;
            #(1.0e12 * word() / f_vco / 2.0);
        end
    end

    function automatic real gaussian();
        real sum = 0.0;
        for (int k = 0; k < 12; k++) sum += $urandom_range(1000000) / 1000000.0;
        return sum - 6.0;
    endfunction

    // LSB against trim 0 from the leg units left on, 55 - 2.8 * span_trim
    function automatic real span_scale();
        return 55.0 / (55.0 - 2.8 * span_trim);
    endfunction

    function automatic real ideal_gain();
        return 1.0e12 / f_vco / (lsb_ps * span_scale());
    endfunction

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        addr <= where;
        wdata <= value;
        we <= 1'b1;
        @(posedge ref_clk);
        we <= 1'b0;
        addr <= 4'd8;
    endtask

    task automatic read(input logic [3:0] where, output logic [15:0] value);
        @(negedge ref_clk);
        addr = where;
        #1;
        value = rdata;
    endtask

    task automatic wait_locked(input int most, output int cycles);
        cycles = 0;
        while (!locked && cycles < most) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    // every output must be known
    task automatic verify_known(input string label);
        verify(!$isunknown(rdata) && !$isunknown(band) && !$isunknown(hold) && !$isunknown(hsel) && !$isunknown(p)
               && !$isunknown(code) && !$isunknown(span_trim) && !$isunknown(bbpd_trim) && !$isunknown(locked)
               && !$isunknown(cal_fail), $sformatf("%s: an output is X or Z", label));
    endtask

    task automatic reset_for(input int cycles, input bit at_high);
        if (at_high) @(posedge ref_clk); else @(negedge ref_clk);
        #1234;
        rst_n = 1'b0;
        #1;
        verify_known($sformatf("reset of %0d cycles, asserted", cycles));
        repeat (cycles) @(posedge ref_clk);
        if (at_high) @(posedge ref_clk); else @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge ref_clk or negedge ref_clk);
            #1;
            verify_known($sformatf("after a reset of %0d cycles", cycles));
        end
    endtask

    task automatic set_rate(input logic [3:0] n, input logic [15:0] f, input logic [15:0] control);
        write(4'd1, 16'(n));
        write(4'd2, f);
        write(4'd0, control);
        repeat (2) @(posedge ref_clk);
    endtask

    // Load one word and then a second, the given number of cycles after the first load.
    task automatic load_twice(input logic [3:0] n, input logic [15:0] f, input logic [3:0] n_next,
                              input logic [15:0] f_next, input int apart);
        int first;
        write(4'd1, 16'(n));
        write(4'd2, f);
        write(4'd0, 16'h0003);
        first = cycle;
        write(4'd1, 16'(n_next));
        write(4'd2, f_next);
        while (cycle - first < apart - 2) @(posedge ref_clk);
        write(4'd0, 16'h0003);
        repeat (2) @(posedge ref_clk);
    endtask

    // Report a lock and check the loop frequency, the gain and the flags.
    task automatic check_lock(input string label, input real target_hz, input int most, input real gain_pct);
        int cycles;
        logic [15:0] status;
        real error_pct;
        wait_locked(most, cycles);
        error_pct = 100.0 * (dut.gain / 1024.0 - ideal_gain()) / ideal_gain();
        $display("%s: locked after %0d cycles in band %0d, %.4f GHz, gain %.3f against %.3f (%.2f %%), trim %0d, span %0d",
                 label, cycles, band, f_vco / 1.0e9, dut.gain / 1024.0, ideal_gain(), error_pct, bbpd_trim, span_trim);
        verify(locked, $sformatf("%s: no lock in %0d cycles (state %0d)", label, most, dut.state));
        verify(f_vco > target_hz * 0.9999 && f_vco < target_hz * 1.0001,
               $sformatf("%s: loop at %.6f GHz", label, f_vco / 1.0e9));
        verify(error_pct < gain_pct && error_pct > -gain_pct, $sformatf("%s: gain error %.2f %%", label, error_pct));
        read(4'd8, status);
        verify(status[0] && status[4] && status[11:8] == 4'd7, $sformatf("%s: STATUS %h", label, status));
        verify(!locked_wrong, $sformatf("%s: locked high away from run at the programmed word", label));
        locked_wrong = 1'b0;
    endtask

    initial begin
        int cycles;
        int start_cycle;
        logic [15:0] value;
        real gain_before;

        // reset for 1, 2 and 16 cycles at both clock phases
        #1;
        rst_n = 1'b0;
        #(3 * PERIOD);
        verify_known("first reset");
        rst_n = 1'b1;
        for (int phase = 0; phase < 2; phase++) begin
            reset_for(1, phase);
            reset_for(2, phase);
            reset_for(16, phase);
        end
        verify(hold && code == 7'd0 && band == 4'd8 && !locked && !cal_fail && p == 3'd2, "outputs after reset");
        $display("reset checked");

        // start cold at 1.02 GHz and calibrate against a 45 ps bbpd offset
        states_seen = '0;
        set_rate(4'd10, 16'h3333, 16'h0003);
        check_lock("cold start at 10.2", 1.02e9, 40000, 1.0);
        verify(states_seen[7:1] == 7'h7F, $sformatf("cold start went through states %b", states_seen));
        verify(bbpd_trim >= 6'd42 && bbpd_trim <= 6'd48, $sformatf("bbpd trim %0d against a 45 ps offset", bbpd_trim));

        // step 1 % in the band
        states_seen = '0;
        gain_before = dut.gain / 1024.0;
        set_rate(4'd10, 16'h4D50, 16'h0003);
        verify(!locked, "locked held through a rate change");
        check_lock("1 % step to 10.302", 1.0302e9, 20000, 1.0);
        verify(states_seen[9] && !states_seen[2], $sformatf("1 %% step went through states %b", states_seen));

        // load a second word during the rate arithmetic of the first
        foreach (loads_apart[k]) begin
            set_rate(4'd10, 16'h3333, 16'h0003);
            check_lock($sformatf("back to 10.2 before loads %0d cycles apart", loads_apart[k]), 1.02e9, 30000, 1.0);
            load_twice(4'd10, 16'h4000, 4'd11, 16'h0800, loads_apart[k]);
            verify(dut.control.state == 4'd8 && dut.control.rate_word == {4'd10, 16'h4000},
                   $sformatf("loads %0d cycles apart: state %0d, rate word %h after the second load",
                             loads_apart[k], dut.control.state, dut.control.rate_word));
            check_lock($sformatf("10.25 then 11.03, %0d cycles apart", loads_apart[k]), 1.103125e9, 40000, 0.5);
        end

        // step to 1.2 GHz and back to 0.8 GHz through band search
        states_seen = '0;
        set_rate(4'd12, 16'h0000, 16'h0003);
        check_lock("step to 12.0", 1.2e9, 20000, 2.0);
        verify(states_seen[2] && states_seen[8], $sformatf("step to 12.0 went through states %b", states_seen));
        states_seen = '0;
        set_rate(4'd8, 16'h0000, 16'h0003);
        check_lock("step to 8.0", 0.8e9, 20000, 2.0);
        verify(states_seen[2], "step to 8.0 without band search");

        // lose lock on a jump of the ring and search again
        states_seen = '0;
        band_scale = 0.6;
        start_cycle = cycle;
        while (locked && cycle - start_cycle < 2000) @(posedge ref_clk);
        $display("ring 40 %% slower: lock lost after %0d cycles", cycle - start_cycle);
        verify(!locked, "lock held with the ring 40 % slower");
        check_lock("ring 40 % slower", 0.8e9, 30000, 2.0);
        verify(states_seen[2], "no band search after a loss of lock");
        band_scale = 1.0;
        start_cycle = cycle;
        while (locked && cycle - start_cycle < 2000) @(posedge ref_clk);
        verify(!locked, "lock held with the ring back at its own speed");
        check_lock("ring back", 0.8e9, 30000, 2.0);

        // zero the code when fb stops, and search again once it returns
        write(4'd8, 16'h0008);
        set_rate(4'd9, 16'h6666, 16'h0003);
        check_lock("9.4", 0.94e9, 30000, 2.0);
        fb_running = 1'b0;
        start_cycle = cycle;
        while (code != 7'd0 && cycle - start_cycle < 100) @(posedge ref_clk);
        $display("fb stopped: code zero after %0d cycles", cycle - start_cycle);
        verify(code == 7'd0 && cycle - start_cycle <= 24, $sformatf("code %0d %0d cycles after fb stopped", code, cycle - start_cycle));
        while (cycle - start_cycle < 30) @(posedge ref_clk);
        read(4'd8, value);
        verify(value[3] && !value[0] && hold, $sformatf("STATUS %h after fb stopped", value));
        repeat (50) @(posedge ref_clk);
        fb_running = 1'b1;
        check_lock("after the watchdog", 0.94e9, 30000, 2.0);

        // calibrate a near-integer word at the balanced word beside it first
        reset_for(4, 1'b1);
        states_seen = '0;
        set_rate(4'd8, 16'h0000, 16'h0003);
        start_cycle = cycle;
        while (dut.state != 4'd6 && cycle - start_cycle < 30000) @(posedge ref_clk);
        read(4'd10, value);
        verify(value == 16'h9E37 && dut.fb_n == 4'd8, $sformatf("calibrating at ACTIVE_F %h", value));
        check_lock("near-integer 8.0 from reset", 0.8e9, 40000, 2.0);

        // fall back from the cap by raising the span trim
        reset_for(4, 1'b0);
        lsb_ps = 6.0;
        set_rate(4'd10, 16'h3333, 16'h0003);
        check_lock("DTC LSB 6 ps", 1.02e9, 60000, 1.0);
        verify(span_trim == 4'd9 && !cal_fail, $sformatf("span %0d, cal_fail %b with a 6 ps LSB", span_trim, cal_fail));

        // follow a DTC that slows 1.84 times in run and speeds back
        begin
            int lost;
            real error_pct;
            states_seen = '0;
            lost = 0;
            for (int k = 1; k <= 140; k++) begin
                lsb_ps = 6.0 * (1.0 + 0.84 * real'(k <= 60 ? k : k <= 70 ? 60 : k <= 130 ? 130 - k : 0) / 60.0);
                repeat (2000) @(posedge ref_clk);
                lost += !locked;
                if (k == 70 || k == 140) begin
                    error_pct = 100.0 * (dut.gain / 1024.0 - ideal_gain()) / ideal_gain();
                    $display("DTC %.2f times slower: span %0d, gain %.3f against %.3f (%.2f %%), %0d samples unlocked",
                             lsb_ps / 6.0, span_trim, dut.gain / 1024.0, ideal_gain(), error_pct, lost);
                    verify(error_pct < 0.5 && error_pct > -0.5, $sformatf("drift: gain error %.2f %%", error_pct));
                    verify(dut.gain >= 17'd65536 && dut.gain < 17'd93836, $sformatf("drift: gain %.3f outside 64 to 91.6",
                                                                                    dut.gain / 1024.0));
                end
                if (k == 70) verify(span_trim == 4'd5, $sformatf("span %0d with the DTC slowest, 5 expected", span_trim));
            end
            verify(span_trim == 4'd9, $sformatf("span %0d after the drift back, 9 expected", span_trim));
            verify(lost == 0 && !states_seen[2] && !cal_fail, $sformatf("drift: %0d samples unlocked, states %b, cal_fail %b",
                                                                         lost, states_seen, cal_fail));
        end

        // keep centring the bbpd in run through an 18 ps step of its offset
        begin
            logic [5:0] trim_before;
            trim_before = bbpd_trim;
            offset_ps = 63.0;
            repeat (20000) @(posedge ref_clk);
            $display("bbpd offset 45 to 63 ps in run: trim %0d to %0d, locked %b", trim_before, bbpd_trim, locked);
            verify(bbpd_trim >= trim_before + 6'd3 && bbpd_trim <= trim_before + 6'd8 && locked,
                   $sformatf("bbpd trim %0d to %0d for an 18 ps step in run", trim_before, bbpd_trim));
            offset_ps = 45.0;
        end

        // set cal_fail when no span reaches the gain
        reset_for(4, 1'b0);
        lsb_ps = 1.5;
        set_rate(4'd10, 16'h3333, 16'h0003);
        wait_locked(250000, cycles);
        repeat (3000) @(posedge ref_clk);
        read(4'd8, value);
        $display("DTC LSB 1.5 ps: span %0d, gain %.3f, cal_fail %b, STATUS %h", span_trim, dut.gain / 1024.0, cal_fail, value);
        verify(cal_fail && value[1] && span_trim == 4'd15, "cal_fail not set with a 1.5 ps LSB");
        lsb_ps = 12.0;

        // start from the presets straight into run
        reset_for(4, 1'b1);
        write(4'd3, 16'd4);
        write(4'd4, 16'd36400);
        write(4'd6, 16'd40);
        write(4'd7, 16'd1);
        set_rate(4'd11, 16'h2000, 16'h0007);
        @(posedge ref_clk);
        #1;
        verify(!hold && band == 4'd4 && dut.control.span_trim == 4'd1 && dut.state == 4'd7, "preset start not in run at once");
        repeat (12) @(posedge ref_clk);
        #1;
        verify(dut.gain > 17'd72784 && dut.gain < 17'd72816 && bbpd_trim == 6'd40 && dut.fb_n == 4'd11 && dut.fb_f == 16'h2000
               && span_trim == 4'd1, $sformatf("preset gain %0d, trim %0d, span %0d, word %0d %h in the fb domain",
                                                 dut.gain, bbpd_trim, span_trim, dut.fb_n, dut.fb_f));
        verify(dut.calibration.settled, "LMS not at its fine step after a preset start");
        cycles = 0;
        repeat (16) begin
            @(posedge ref_clk);
            #1;
            cycles += (code != 7'd0);
        end
        verify(cycles >= 10, $sformatf("code live in %0d of 16 cycles after a preset start", cycles));
        check_lock("preset start at 11.125", 1.1125e9, 20000, 3.0);

        // start from the reset presets, with the LMS at its fine step at once
        reset_for(4, 1'b0);
        write(4'd3, 16'd7);
        set_rate(4'd10, 16'h3333, 16'h0001);
        repeat (12) @(posedge ref_clk);
        write(4'd0, 16'h0006);
        repeat (12) @(posedge ref_clk);
        #1;
        verify(!hold && band == 4'd7 && dut.state == 4'd7 && dut.calibration.settled && dut.gain > 17'd65500
               && dut.gain < 17'd65572, $sformatf("preset start from the reset gain: gain %0d, settled %b",
                                                    dut.gain, dut.calibration.settled));

        // freeze the LMS and the centring with CAL_OFF
        write(4'd0, 16'h000E);
        repeat (8) @(posedge ref_clk);
        begin
            logic [16:0] frozen_gain;
            logic [5:0]  frozen_trim;
            frozen_gain = dut.gain;
            frozen_trim = bbpd_trim;
            repeat (600) @(posedge ref_clk);
            verify(dut.gain == frozen_gain && bbpd_trim == frozen_trim && dut.state == 4'd7,
                   $sformatf("CAL_OFF: gain %0d to %0d, trim %0d to %0d", frozen_gain, dut.gain, frozen_trim, bbpd_trim));
        end

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
