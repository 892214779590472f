// pll_ctrl reset test
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    localparam int RUNS = 6;
    localparam int OUTPUTS = 10;
    localparam int CHECK_CYCLES = 300;

    // reset length in reference cycles, and release on the rising (0) or falling (1) edge
    function automatic int hold_cycles(input int k);
        return (k % 3 == 0) ? 1 : (k % 3 == 1) ? 2 : 16;
    endfunction
    function automatic bit falling(input int k);
        return k >= 3;
    endfunction

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        sign = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = 16'h5a5a;
    logic        we = 1'b0;
    logic [RUNS-1:0] rst_n = '1;

    logic [15:0] rdata [RUNS];
    logic [3:0]  band [RUNS];
    logic        hold [RUNS];
    logic        hsel [RUNS];
    logic [2:0]  p [RUNS];
    logic [6:0]  code [RUNS];
    logic [3:0]  span_trim [RUNS];
    logic [5:0]  bbpd_trim [RUNS];
    logic        locked [RUNS];
    logic        cal_fail [RUNS];

    int unsigned unknown [RUNS][OUTPUTS];
    int unsigned checks = 0;
    int unsigned unknowns = 0;
    bit          armed [RUNS];
    function automatic string output_name(input int j);
        case (j)
            9: return "rdata";
            8: return "band";
            7: return "hold";
            6: return "hsel";
            5: return "p";
            4: return "code";
            3: return "span_trim";
            2: return "bbpd_trim";
            1: return "locked";
            default: return "cal_fail";
        endcase
    endfunction

    // reference at 100 MHz, fb a little slower and out of phase, a pseudo-random sign
    always #5 ref_clk = ~ref_clk;
    initial begin
        #3.1;
        forever begin
            fb = 1'b1;
            #4;
            fb = 1'b0;
            #6.3;
        end
    end
    logic [15:0] lfsr = 16'hace1;
    always @(negedge fb) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        sign <= lfsr[0];
    end
    always @(negedge ref_clk) addr <= addr + 4'd1;

    for (genvar k = 0; k < RUNS; k++) begin : run
        pll_ctrl dut (
            .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n[k]), .sign(sign),
            .addr(addr), .wdata(wdata), .we(we), .rdata(rdata[k]),
            .band(band[k]), .hold(hold[k]), .hsel(hsel[k]), .p(p[k]), .code(code[k]),
            .span_trim(span_trim[k]), .bbpd_trim(bbpd_trim[k]), .locked(locked[k]), .cal_fail(cal_fail[k])
        );

        // assert reset away from any edge, hold it, and release it on the chosen edge
        initial begin
            armed[k] = 1'b0;
            #(23.7 + 1.3 * k);
            rst_n[k] = 1'b0;
            #0.1;
            armed[k] = 1'b1;
            repeat (hold_cycles(k)) @(posedge ref_clk);
            if (falling(k))
                @(negedge ref_clk);
            else
                @(posedge ref_clk);
            rst_n[k] <= 1'b1;
        end
    end

    // check every output just after each reference edge, from the moment reset is applied
    task automatic look(input int k);
        bit [OUTPUTS-1:0] bad;
        bad = {$isunknown(rdata[k]), $isunknown(band[k]), $isunknown(hold[k]), $isunknown(hsel[k]),
               $isunknown(p[k]), $isunknown(code[k]), $isunknown(span_trim[k]), $isunknown(bbpd_trim[k]),
               $isunknown(locked[k]), $isunknown(cal_fail[k])};
        for (int j = 0; j < OUTPUTS; j++)
            if (bad[j]) unknown[k][j]++;
        checks++;
    endtask

    initial begin
        foreach (unknown[k, j]) unknown[k][j] = 0;
        repeat (CHECK_CYCLES + 20) begin
            @(posedge ref_clk);
            #0.5;
            for (int k = 0; k < RUNS; k++) if (armed[k]) look(k);
            @(negedge ref_clk);
            #0.5;
            for (int k = 0; k < RUNS; k++) if (armed[k]) look(k);
        end

        // report each unknown output once per run
        for (int k = 0; k < RUNS; k++)
            for (int j = 0; j < OUTPUTS; j++)
                if (unknown[k][j] != 0) begin
                    unknowns++;
                    $display("run %0d (reset %0d cycles, released on the %0s edge): %s unknown in %0d checks",
                             k, hold_cycles(k), falling(k) ? "falling" : "rising", output_name(j), unknown[k][j]);
                end
        $display("reset_checks = %0d", checks * OUTPUTS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
