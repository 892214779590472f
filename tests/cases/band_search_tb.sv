// band_search testbench

`timescale 1ps / 1fs

module band_search_tb;

    localparam int PERIOD = 10000;
    localparam int SETTLE = 32;
    localparam int WINDOW = 256;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        preset = 1'b0;
    logic [3:0]  preset_band = 4'd0;
    logic [11:0] fb_count = '0;
    logic        busy;
    logic        done;
    logic        failed;
    logic [3:0]  band;
    logic        hsel;
    logic [11:0] count_low;
    logic [11:0] count_high;

    // counts in one window per band at the lower and upper held level
    real counts [16][2];
    int  checks = 0;
    int  errors = 0;

    band_search #(.SETTLE(SETTLE), .WINDOW(WINDOW), .TARGET(256)) dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    always #(PERIOD / 2) ref_clk = !ref_clk;

    // The ring model answers the count of the band and level at once, and the
    // testbench counts its edges in the ref domain as the Gray reader would.
    initial begin
        #(2 * PERIOD + 1234);
        forever begin
            fb = 1'b1;
            #(PERIOD * WINDOW / counts[band][hsel] / 2);
            fb = 1'b0;
            #(PERIOD * WINDOW / counts[band][hsel] / 2);
        end
    end

    int fb_edges = 0;
    always @(posedge fb) fb_edges++;
    always @(posedge ref_clk) fb_count <= 12'(fb_edges);

    // fill the table from a ladder: each band slower by a ratio, the levels apart by a spread
    task automatic ladder(input real fastest, input real ratio, input real spread);
        real centre = fastest;
        for (int b = 0; b < 16; b++) begin
            counts[b][0] = centre * (1.0 - spread);
            counts[b][1] = centre * (1.0 + spread);
            centre = centre * ratio;
        end
    endtask

    // Run a search, check the bands it visited, the hsel order and the result.
    task automatic search(input string label, input int want_band, input bit want_failed, input int most_bands);
        int cycles = 0;
        logic [3:0] last_band;
        logic last_hsel;

        @(posedge ref_clk);
        start <= 1'b1;
        @(posedge ref_clk);
        start <= 1'b0;
        last_band = band;
        last_hsel = hsel;
        while (!done && cycles < 20 * 2 * (SETTLE + WINDOW)) begin
            @(posedge ref_clk);
            #1;
            cycles++;
            if (band != last_band && cycles > 1)
                verify(last_hsel == 1'b1 && hsel == 1'b0, $sformatf("%s: band changed with hsel %b", label, last_hsel));
            last_band = band;
            last_hsel = hsel;
        end
        #1;
        $display("%s: band %0d, failed %b, counts %0d and %0d, %0d cycles",
                 label, band, failed, count_low, count_high, cycles);
        verify(done, $sformatf("%s: search did not finish", label));
        verify(band == 4'(want_band), $sformatf("%s: band %0d, expected %0d", label, band, want_band));
        verify(failed == want_failed, $sformatf("%s: failed %b, expected %b", label, failed, want_failed));
        verify(!busy && !hsel, $sformatf("%s: busy or hsel left set", label));
        verify(cycles <= most_bands * (2 * (SETTLE + WINDOW) + 2) + 4 && cycles >= 4 * 2 * (SETTLE + WINDOW),
               $sformatf("%s: %0d cycles", label, cycles));
        verify(count_low + 2 >= 12'($rtoi(counts[want_band][0])) && count_low <= 12'($rtoi(counts[want_band][0])) + 2
               && count_high + 2 >= 12'($rtoi(counts[want_band][1])) && count_high <= 12'($rtoi(counts[want_band][1])) + 2,
               $sformatf("%s: counts %0d %0d against %.1f %.1f", label, count_low, count_high,
                         counts[want_band][0], counts[want_band][1]));
        repeat (3) @(posedge ref_clk);
    endtask

    initial begin
        ladder(420.0, 0.92, 0.06);
        #(3 * PERIOD);
        verify(band == 4'd8 && !hsel && !busy && !done && !failed, "outputs during reset");
        verify(!$isunknown(band) && !$isunknown(hsel) && !$isunknown(busy) && !$isunknown(count_low),
               "unknown output during reset");
        rst_n = 1'b1;

        // take the one band that brackets the target
        search("ladder, target in band 6", 6, 1'b0, 6);

        // Band 5 centres just below the target and band 4 is fast, so a plain
        // binary search on the centre would end on band 4.
        ladder(420.0, 0.92, 0.06);
        counts[4][0] = 300.0; counts[4][1] = 340.0;
        counts[5][0] = 240.0; counts[5][1] = 270.0;
        counts[6][0] = 200.0; counts[6][1] = 235.0;
        search("band 5 centred below the target", 5, 1'b0, 6);

        // Band 0 is the answer but the binary steps never count it.
        ladder(420.0, 0.92, 0.06);
        for (int b = 1; b < 16; b++) begin
            counts[b][0] = counts[b][0] * 0.5;
            counts[b][1] = counts[b][1] * 0.5;
        end
        counts[0][0] = 250.0; counts[0][1] = 280.0;
        counts[1][0] = 200.0; counts[1][1] = 235.0;
        search("only band 0 brackets", 0, 1'b0, 6);

        // keep the better centred of two brackets, in both orders
        ladder(420.0, 0.92, 0.06);
        counts[4][0] = 300.0; counts[4][1] = 340.0;
        counts[5][0] = 250.0; counts[5][1] = 300.0;
        counts[6][0] = 230.0; counts[6][1] = 266.0;
        search("bands 5 and 6 bracket, 6 centred", 6, 1'b0, 6);
        counts[5][0] = 252.0; counts[5][1] = 262.0;
        counts[6][0] = 240.0; counts[6][1] = 258.0;
        search("bands 5 and 6 bracket, 5 centred", 5, 1'b0, 6);

        // flag a gap and keep the nearer band, in both orders
        counts[5][0] = 262.0; counts[5][1] = 290.0;
        counts[6][0] = 225.0; counts[6][1] = 253.0;
        search("gap, band 6 nearer", 6, 1'b1, 6);
        counts[5][0] = 258.0; counts[5][1] = 290.0;
        counts[6][0] = 225.0; counts[6][1] = 250.0;
        search("gap, band 5 nearer", 5, 1'b1, 6);

        // every band too fast, then every band too slow
        ladder(900.0, 0.95, 0.05);
        search("every band fast", 15, 1'b1, 6);
        ladder(250.0, 0.95, 0.01);
        search("every band slow", 0, 1'b1, 6);

        // reach the ends of the range when they bracket
        ladder(894.0, 0.92, 0.06);
        search("slowest band brackets", 15, 1'b0, 6);
        ladder(262.0, 0.7, 0.05);
        search("fastest band brackets", 0, 1'b0, 6);

        // load a preset band while idle
        @(posedge ref_clk);
        preset <= 1'b1;
        preset_band <= 4'd11;
        @(posedge ref_clk);
        preset <= 1'b0;
        @(posedge ref_clk);
        #1;
        verify(band == 4'd11 && !failed, "preset band not taken");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
