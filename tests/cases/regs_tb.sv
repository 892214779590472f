// regs testbench

`timescale 1ps / 1ps

module regs_tb;

    localparam int PERIOD = 10000;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_ref_n = 1'b1;
    logic        rst_fb_n = 1'b1;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;

    logic        start, preset, cal_off, load;
    logic [3:0]  program_n;
    logic [15:0] program_f;
    logic [3:0]  preset_band;
    logic [16:0] preset_gain;
    logic [5:0]  preset_trim;
    logic [3:0]  preset_span;

    logic [3:0]  band = 4'd5;
    logic [3:0]  span_trim = 4'd2;
    logic        locked = 1'b0;
    logic        internal_lock = 1'b1;
    logic        watchdog_event = 1'b0;
    logic        search_failed_event = 1'b0;
    logic [3:0]  state = 4'd7;

    logic [3:0]  work_n = 4'd10;
    logic [15:0] work_f = 16'd0;
    logic [16:0] gain_load = 17'd65536;
    logic [2:0]  gain_tag = '0;
    logic        coarse = 1'b0;
    logic [5:0]  trim_load = 6'd32;
    logic [2:0]  trim_tag = '0;
    logic        lms_run = 1'b0;
    logic        centre_run = 1'b0;
    logic        crossing_idle;

    logic [3:0]  fb_n;
    logic [15:0] fb_f;
    logic [16:0] fb_gain_load;
    logic [2:0]  fb_gain_tag;
    logic        fb_coarse;
    logic [5:0]  fb_trim_load;
    logic [2:0]  fb_trim_tag;
    logic        fb_lms_run;
    logic        fb_centre_run;
    logic [3:0]  fb_mu_fine;
    logic [3:0]  fb_mu_coarse;
    logic [3:0]  fb_span;

    logic [16:0] fb_gain = 17'd70000;
    logic [5:0]  fb_trim = 6'd40;
    logic        fb_cal_fail = 1'b0;
    logic        fb_settled = 1'b0;
    logic [16:0] gain_in_use;
    logic [5:0]  trim_in_use;
    logic        cal_fail;
    logic        settled;

    real fb_period = 9300.0;
    int  checks = 0;
    int  errors = 0;

    // pairs sent through the shadow register, as n * 65536 + f
    int  sent [$];
    logic [15:0] now [16];
    int  loads = 0;

    regs dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    always #(PERIOD / 2) ref_clk = !ref_clk;

    initial begin
        #2345;
        forever begin
            fb = 1'b1;
            #(fb_period / 2);
            fb = 1'b0;
            #(fb_period / 2);
        end
    end

    // the fb-domain pair must always be one that was sent whole
    bit found;

    always @(posedge fb) begin
        #1;
        if (rst_fb_n) begin
            found = 1'b0;
            foreach (sent[k]) if (sent[k] == int'({fb_n, fb_f})) found = 1'b1;
            checks++;
            if (!found) begin
                errors++;
                $display("FAIL at %0t ps: fb pair %0d, %h was never sent", $time, fb_n, fb_f);
            end
        end
    end

    always @(posedge load) loads++;

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        addr <= where;
        wdata <= value;
        we <= 1'b1;
        @(posedge ref_clk);
        we <= 1'b0;
        #1;
    endtask

    task automatic read_all();
        for (int k = 0; k < 16; k++) begin
            addr = 4'(k);
            #1;
            now[k] = rdata;
        end
    endtask

    // A refused write must set write_error and leave every register as it was.
    task automatic refused(input logic [3:0] where, input logic [15:0] value, input string label);
        logic [15:0] earlier [16];
        logic [15:0] later [16];
        logic [3:0]  program_n_before;
        logic [15:0] program_f_before;
        int          loads_before;

        write(4'd8, 16'h0004);
        read_all();
        foreach (now[k]) earlier[k] = now[k];
        program_n_before = program_n;
        program_f_before = program_f;
        loads_before = loads;
        write(where, value);
        repeat (2) @(posedge ref_clk);
        #1;
        read_all();
        foreach (now[k]) later[k] = now[k];
        verify(later[8][2], $sformatf("%s: write_error not set", label));
        later[8][2] = 1'b0;
        for (int k = 0; k < 16; k++)
            verify(later[k] == earlier[k], $sformatf("%s: register %0d changed from %h to %h", label, k, earlier[k], later[k]));
        verify(program_n == program_n_before && program_f == program_f_before && loads == loads_before,
               $sformatf("%s: the programmed pair changed", label));
        verify(start == earlier[0][1] && preset == earlier[0][2], $sformatf("%s: control changed", label));
    endtask

    // Send a pair through the shadow register and wait until it arrives.
    task automatic send(input logic [3:0] n, input logic [15:0] f, output int fb_edges);
        sent.push_back(int'({n, f}));
        @(posedge ref_clk);
        work_n <= n;
        work_f <= f;
        fb_edges = 0;
        fork
            begin
                while (fb_n != n || fb_f != f) begin
                    @(posedge fb);
                    #2;
                    fb_edges++;
                end
            end
            begin
                #(200 * PERIOD);
            end
        join_any
        disable fork;
    endtask

    initial begin
        logic [15:0] values [16];
        int edges;

        sent.push_back(int'({4'd10, 16'd0}));
        #1;
        rst_ref_n = 1'b0;
        rst_fb_n = 1'b0;
        #(3 * PERIOD);

        // read the reset values
        read_all();
        foreach (now[k]) values[k] = now[k];
        verify(values[0] == 16'h0000, $sformatf("CONTROL %h after reset", values[0]));
        verify(values[1] == 16'd10 && values[2] == 16'd0, "N and F after reset");
        verify(values[3] == 16'd5 && values[7] == 16'd2, "BAND and SPAN_TRIM do not show the bands in use");
        verify(values[4] == 16'd32768, $sformatf("GAIN %h after reset, expected 64.0", values[4]));
        verify(values[5] == 16'h005A, $sformatf("MU %h after reset", values[5]));
        verify(values[6] == 16'd32, $sformatf("BBPD_TRIM %0d after reset", values[6]));
        verify(values[8] == 16'h0710, $sformatf("STATUS %h after reset", values[8]));
        verify(values[9] == 16'd10 && values[10] == 16'd0, "ACTIVE_N and ACTIVE_F after reset");
        verify(program_n == 4'd10 && program_f == 16'd0 && preset_band == 4'd8 && preset_gain == 17'd65536
               && preset_trim == 6'd32 && preset_span == 4'd0 && !start && !preset && !cal_off && !load,
               "control outputs after reset");
        verify(fb_n == 4'd10 && fb_f == 16'd0 && fb_mu_fine == 4'd10 && fb_mu_coarse == 4'd5 && fb_gain_load == 17'd65536
               && fb_trim_load == 6'd32 && !fb_lms_run && !fb_centre_run && fb_span == 4'd0, "shadow after reset");
        rst_ref_n = 1'b1;
        rst_fb_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        verify(crossing_idle, "crossing busy after reset");
        verify(fb_span == 4'd2, $sformatf("span trim %0d in the fb domain, 2 sent", fb_span));

        // stage N and F without loading them
        write(4'd1, 16'd11);
        write(4'd2, 16'h1999);
        read_all();
        verify(now[1] == 16'd11 && now[2] == 16'h1999, "staged N and F not read back");
        verify(program_n == 4'd10 && program_f == 16'd0 && loads == 0, "a staged write was applied");

        // apply the pair with LOAD, which reads back 0
        write(4'd0, 16'h0003);
        verify(loads == 1 && program_n == 4'd11 && program_f == 16'h1999 && start,
               $sformatf("LOAD gave %0d loads, pair %0d %h", loads, program_n, program_f));
        read_all();
        verify(now[0] == 16'h0002, $sformatf("CONTROL reads %h after LOAD|START", now[0]));

        // refuse N outside 8 to 12, and a load above 12.0
        refused(4'd1, 16'd7, "N = 7");
        refused(4'd1, 16'd13, "N = 13");
        refused(4'd1, 16'h0019, "N = 25");
        write(4'd8, 16'h0004);
        write(4'd1, 16'd12);
        write(4'd2, 16'd1);
        read_all();
        verify(!now[8][2], "N = 12 with F staged as 1 refused before LOAD");
        refused(4'd0, 16'h0007, "LOAD of N = 12, F = 1");
        write(4'd2, 16'd0);
        write(4'd8, 16'h0004);
        write(4'd0, 16'h0003);
        read_all();
        verify(loads == 2 && program_n == 4'd12 && program_f == 16'd0 && !now[8][2], "LOAD of N = 12, F = 0");

        // take the edge values of N
        write(4'd8, 16'h0004);
        write(4'd1, 16'd8);
        read_all();
        verify(now[1] == 16'd8 && !now[8][2], "N = 8 refused");
        write(4'd1, 16'd12);
        read_all();
        verify(now[1] == 16'd12 && !now[8][2], "N = 12 refused");

        // clear write_error only by writing 1
        write(4'd1, 16'd7);
        write(4'd8, 16'h0000);
        read_all();
        verify(now[8][2], "write_error cleared by writing 0");
        write(4'd8, 16'h0004);
        read_all();
        verify(!now[8][2], "write_error not cleared");

        // write the presets and control bits
        write(4'd3, 16'd11);
        write(4'd4, 16'h5A5A);
        write(4'd5, 16'h0086);
        write(4'd6, 16'd17);
        write(4'd7, 16'd13);
        write(4'd0, 16'h000E);
        verify(preset_band == 4'd11 && preset_gain == 17'h0B4B4 && preset_trim == 6'd17 && preset_span == 4'd13,
               "presets not taken");
        verify(start && preset && cal_off && loads == 2, "control bits not taken, or LOAD seen");
        read_all();
        verify(now[5] == 16'h0086, "MU not read back");
        read_all();
        verify(now[3] == 16'd5 && now[6] == 16'd40, "BAND or BBPD_TRIM do not read the values in use");

        // keep sticky flags until written with 1, and show the state
        @(posedge ref_clk);
        watchdog_event <= 1'b1;
        search_failed_event <= 1'b1;
        @(posedge ref_clk);
        watchdog_event <= 1'b0;
        search_failed_event <= 1'b0;
        locked <= 1'b1;
        state <= 4'd9;
        repeat (2) @(posedge ref_clk);
        #1;
        read_all();
        verify(now[8] == 16'h0939, $sformatf("STATUS %h with both sticky flags", now[8]));
        write(4'd8, 16'h0008);
        read_all();
        verify(now[8] == 16'h0931, $sformatf("STATUS %h after clearing the watchdog", now[8]));
        write(4'd8, 16'h0020);
        read_all();
        verify(now[8] == 16'h0911, $sformatf("STATUS %h after clearing the search flag", now[8]));

        // ignore writes to read-only and unused addresses
        read_all();
        foreach (now[k]) values[k] = now[k];
        write(4'd9, 16'd3);
        write(4'd10, 16'h1234);
        write(4'd13, 16'hFFFF);
        begin
            read_all();
            for (int k = 0; k < 16; k++) verify(now[k] == values[k], $sformatf("register %0d changed by a read-only write", k));
        end
        read_all();
        verify(now[13] == 16'd0, "unused address reads non-zero");

        // carry pairs whole into the fb domain, at two fb rates
        send(4'd11, 16'h1999, edges);
        $display("pair sent in %0d fb edges", edges);
        verify(fb_n == 4'd11 && fb_f == 16'h1999 && edges <= 6, $sformatf("pair arrived after %0d fb edges", edges));
        verify(fb_mu_fine == 4'd6 && fb_mu_coarse == 4'd8, "MU did not cross");
        fb_period = 2900.0;
        send(4'd8, 16'hF0F0, edges);
        verify(fb_n == 4'd8 && fb_f == 16'hF0F0 && edges <= 16, $sformatf("pair arrived after %0d fast fb edges", edges));
        fb_period = 31000.0;
        send(4'd12, 16'h0000, edges);
        verify(fb_n == 4'd12 && fb_f == 16'h0000 && edges <= 4, $sformatf("pair arrived after %0d slow fb edges", edges));
        fb_period = 9300.0;
        repeat (10) @(posedge ref_clk);
        verify(crossing_idle, "crossing not idle after a pair arrived");

        // change the pair every cycle and keep only whole pairs
        for (int k = 0; k < 12; k++) begin
            sent.push_back(int'({4'(8 + k % 5), 16'(k * 4099)}));
            @(posedge ref_clk);
            work_n <= 4'(8 + k % 5);
            work_f <= 16'(k * 4099);
        end
        sent.push_back(int'({4'd9, 16'h4321}));
        @(posedge ref_clk);
        work_n <= 4'd9;
        work_f <= 16'h4321;
        repeat (30) @(posedge ref_clk);
        verify(fb_n == 4'd9 && fb_f == 16'h4321 && crossing_idle, "last pair of a burst did not arrive");

        // keep the old pair when an illegal one reaches the shadow, and load the rest
        @(posedge ref_clk);
        work_n <= 4'd12;
        work_f <= 16'd5;
        gain_load <= 17'd77777;
        gain_tag <= 3'd3;
        coarse <= 1'b1;
        trim_load <= 6'd21;
        trim_tag <= 3'd5;
        lms_run <= 1'b1;
        centre_run <= 1'b1;
        repeat (30) @(posedge ref_clk);
        verify(fb_n == 4'd9 && fb_f == 16'h4321, $sformatf("illegal pair %0d %h loaded", fb_n, fb_f));
        verify(fb_gain_load == 17'd77777 && fb_gain_tag == 3'd3 && fb_coarse && fb_trim_load == 6'd21
               && fb_trim_tag == 3'd5 && fb_lms_run && fb_centre_run, "calibration controls did not cross");
        send(4'd10, 16'h8000, edges);

        // read the fb state back
        fb_gain = 17'd100001;
        fb_trim = 6'd50;
        fb_cal_fail = 1'b1;
        fb_settled = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1;
        verify(gain_in_use == 17'd100001 && trim_in_use == 6'd50 && cal_fail && settled, "fb state not read back");
        read_all();
        verify(now[4] == 16'd50000 && now[6] == 16'd50, "GAIN or BBPD_TRIM read back wrong");
        read_all();
        verify(now[8][1], "cal_fail not in STATUS");
        read_all();
        verify(now[9] == 16'd10 && now[10] == 16'h8000, "ACTIVE_N or ACTIVE_F wrong");

        // hold the ref side still while fb has stopped
        fb_period = 1.0e9;
        #(3 * PERIOD);
        sent.push_back(int'({4'd11, 16'h0001}));
        @(posedge ref_clk);
        work_n <= 4'd11;
        work_f <= 16'h0001;
        repeat (40) @(posedge ref_clk);
        verify(!crossing_idle, "crossing idle with fb stopped");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
