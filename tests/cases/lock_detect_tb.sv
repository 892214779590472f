// lock_detect testbench

`timescale 1ps / 1fs

module lock_detect_tb;

    localparam int PERIOD = 10000;
    localparam int WINDOW = 256;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_ref_n = 1'b0;
    logic        rst_fb_n = 1'b0;
    logic        restart = 1'b0;
    logic [11:0] fb_count;
    logic        locked;
    logic        window_tick;
    logic        stalled;

    real fb_period = PERIOD;
    real fb_phase = 4000.0;
    bit  fb_running = 1'b1;
    int  ref_cycles = 0;

    int checks = 0;
    int errors = 0;

    lock_detect dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // clocks
    always #(PERIOD / 2) ref_clk = !ref_clk;
    always @(posedge ref_clk) ref_cycles++;

    initial begin
        #(fb_phase);
        forever begin
            if (fb_running) fb = 1'b1;
            #(fb_period / 2);
            fb = 1'b0;
            #(fb_period / 2);
        end
    end

    // Run n reference cycles and return the cycle at which lock rose or fell, or -1.
    task automatic watch(input int cycles, input bit want, output int at);
        at = -1;
        for (int k = 0; k < cycles; k++) begin
            @(posedge ref_clk);
            #1;
            if (at < 0 && locked == want) at = k;
        end
    endtask

    initial begin
        int at;

        // reset
        #(3 * PERIOD);
        verify(!locked && !stalled && fb_count == 12'd0, "outputs during reset");
        rst_ref_n = 1'b1;
        rst_fb_n = 1'b1;

        // lock on a steady frequency within four windows and a few cycles
        watch(7 * WINDOW, 1'b1, at);
        $display("steady fb: lock after %0d cycles", at);
        verify(at >= 4 * WINDOW - 4 && at <= 6 * WINDOW, $sformatf("lock after %0d cycles", at));
        watch(20 * WINDOW, 1'b0, at);
        verify(at < 0, $sformatf("steady lock dropped after %0d cycles", at));

        // drop lock within four windows at 0.3 % either way
        for (int side = 0; side < 2; side++) begin
            fb_period = side ? PERIOD * 1.003 : PERIOD / 1.003;
            watch(5 * WINDOW, 1'b0, at);
            $display("fb %s by 0.3 %%: lock lost after %0d cycles", side ? "slow" : "fast", at);
            verify(at >= 0 && at <= 4 * WINDOW, $sformatf("lock lost after %0d cycles at 0.3 %%", at));

            // never declare lock while slipping
            watch(16 * WINDOW, 1'b1, at);
            verify(at < 0, $sformatf("lock declared at 0.3 %% after %0d cycles", at));

            fb_period = PERIOD;
            watch(7 * WINDOW, 1'b1, at);
            verify(at >= 0, "no lock after the error was removed");
        end

        // walk fb across the ref edge, where sampling alone reads a count either way
        fb_period = PERIOD + 0.5;
        watch(20 * WINDOW, 1'b0, at);
        verify(at < 0, $sformatf("lock dropped with fb on the ref edge after %0d cycles", at));
        fb_period = PERIOD;

        // hold lock at 0.05 %, where the count moves less than two in 16 windows
        fb_period = PERIOD / 1.0005;
        watch(12 * WINDOW, 1'b0, at);
        verify(at < 0, $sformatf("lock dropped at 0.05 %% after %0d cycles", at));
        fb_period = PERIOD;

        // restart clears lock
        @(posedge ref_clk);
        restart <= 1'b1;
        @(posedge ref_clk);
        restart <= 1'b0;
        #1;
        verify(!locked, "lock held through a restart");
        watch(7 * WINDOW, 1'b1, at);
        verify(at >= 4 * WINDOW - 4, $sformatf("lock %0d cycles after a restart", at));

        // tick once a window
        at = 0;
        for (int k = 0; k < 4 * WINDOW; k++) begin
            @(posedge ref_clk);
            #1;
            at += window_tick;
        end
        verify(at == 4, $sformatf("%0d window ticks in four windows", at));

        // flag a stopped fb after 16 reference cycles, and clear it when fb returns
        verify(!stalled, "stalled with fb running");
        fb_running = 1'b0;
        at = -1;
        for (int k = 0; k < 40; k++) begin
            @(posedge ref_clk);
            #1;
            if (at < 0 && stalled) at = k;
        end
        $display("fb stopped: stalled after %0d cycles", at);
        verify(at >= 16 && at <= 20, $sformatf("stalled after %0d cycles", at));
        fb_running = 1'b1;
        repeat (8) @(posedge ref_clk);
        #1;
        verify(!stalled, "stalled after fb returned");

        // flag a slow trial band (a fb edge every four reference cycles) as running
        fb_period = 4.0 * PERIOD;
        for (int k = 0; k < 200; k++) begin
            @(posedge ref_clk);
            #1;
            verify(!stalled, "stalled at a quarter of the reference rate");
        end

        // follow a fast trial band in the count
        fb_period = PERIOD / 3.3;
        repeat (4) @(posedge ref_clk);
        at = fb_count;
        repeat (100) @(posedge ref_clk);
        at = (fb_count - at) & 12'hFFF;
        $display("fb at 3.3 times ref: %0d counts in 100 cycles", at);
        verify(at >= 328 && at <= 332, $sformatf("%0d counts in 100 cycles at 3.3 times ref", at));

        // reset clears everything
        rst_ref_n = 1'b0;
        rst_fb_n = 1'b0;
        #1;
        verify(!locked && !stalled && fb_count == 12'd0 && !window_tick, "outputs after reset");
        verify(!$isunknown(locked) && !$isunknown(stalled) && !$isunknown(window_tick) && !$isunknown(fb_count),
               "unknown output after reset");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
