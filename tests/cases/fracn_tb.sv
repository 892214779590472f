// fracn testbench

`timescale 1ps / 1ps

module fracn_tb;

    localparam int PERIOD = 10000;
    localparam longint HALF = 64'd1 << 11;
    localparam longint GAIN_MAX = 130048;

    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  n = 4'd10;
    logic [15:0] f = 16'h3333;
    logic [16:0] gain = 17'd0;
    logic        sign = 1'b0;
    logic [2:0]  p;
    logic [6:0]  code;
    logic        sign_q;
    logic [15:0] residue_q;
    logic        valid;

    int checks = 0;
    int errors = 0;
    bit dump = 1'b0;

    // reference steps, indexed from 1 after each reset
    localparam int STEPS_AHEAD = 5;
    localparam int STEPS = 4096;
    longint residue_ref [STEPS];
    int     carry_ref [STEPS];
    int     code_ref [STEPS];
    longint acc_ref;
    longint error_ref;
    int     edge_count;

    fracn dut (.*);

    task automatic verify(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Test each output alone, because Icarus 13 can report X for a concatenation of known values.
    // sign_q has no reset and is checked against the sign sent on each falling edge
    task automatic verify_known();
        verify(!($isunknown(p) || $isunknown(code) || $isunknown(residue_q) || $isunknown(valid)),
               $sformatf("an output is X or Z: p %b code %b residue_q %h valid %b", p, code, residue_q, valid));
    endtask

    function automatic longint gain_used();
        return (gain > GAIN_MAX) ? GAIN_MAX : longint'(gain);
    endfunction

    // The reference keeps a signed error, where the RTL keeps it offset by one half.
    task automatic reference_step(input int step);
        longint total, level, rounded;
        carry_ref[step] = 0;
        if (step > STEPS_AHEAD) begin
            total = acc_ref + f;
            carry_ref[step] = int'(total >> 16);
            acc_ref = total & 64'hFFFF;
        end
        residue_ref[step] = acc_ref;
        level = ((gain_used() * acc_ref + (64'd1 << 13)) >>> 14) + error_ref;
        rounded = (level + HALF) >>> 12;
        error_ref = level - (rounded <<< 12);
        code_ref[step] = (rounded > 127) ? 127 : int'(rounded);
    endtask

    task automatic reset_all();
        rst_n = 1'b0;
        #(PERIOD / 4);
        acc_ref = 0;
        error_ref = 0;
        edge_count = 0;
        for (int step = 1; step <= STEPS_AHEAD; step++) reference_step(step);
        verify(p == 3'(n - 8), "p after reset");
        verify(code == 7'd0, "code after reset");
        verify(residue_q == 16'd0 && valid == 1'b0, "residue and valid after reset");
        verify_known();
        rst_n = 1'b1;
        #(PERIOD / 4);
    endtask

    // Run one fb cycle and check the update, then the sign capture on the falling edge.
    // After edge k the accumulator holds step k + 5, p the carry and code the rounding of
    // step k + 2, and the falling edge pairs the sign with step k.
    task automatic cycle(output int code_now, output longint residue_now);
        int   k;
        logic sign_sent;

        fb = 1'b1;
        edge_count++;
        k = edge_count;
        reference_step(k + STEPS_AHEAD);
        #100;
        verify(p == 3'(n + carry_ref[k + 2] - 8), $sformatf("p %0d, expected %0d", p, n + carry_ref[k + 2] - 8));
        verify(dut.acc == acc_ref[15:0], $sformatf("acc %h, expected %h", dut.acc, acc_ref[15:0]));
        verify(code == 7'(code_ref[k + 2]), $sformatf("code %0d, expected %0d", code, code_ref[k + 2]));
        verify_known();
        code_now = code;
        residue_now = residue_ref[k + 2];
        if (dump) $display("edge %0d p %0d code %0d", k, p, code);

        // answer like the bbpd, a few hundred ps after the edge
        #200;
        sign_sent = 1'($urandom_range(1));
        sign = sign_sent;
        #(PERIOD / 2 - 300);
        fb = 1'b0;
        #100;
        verify(sign_q == sign_sent, "sign_q is not the sign of this edge");
        verify(residue_q == residue_ref[k][15:0],
               $sformatf("residue_q %h, expected %h", residue_q, residue_ref[k][15:0]));
        verify_known();
        #(PERIOD / 2 - 100);
    endtask

    // Run many edges and compare the sum of codes with the sum of g r.
    task automatic run_codes(input int edges, input real bound, input string label);
        int     code_now;
        longint residue_now;
        real    code_sum = 0.0;
        real    ideal_sum = 0.0;

        for (int k = 0; k < edges; k++) begin
            cycle(code_now, residue_now);
            code_sum += code_now;
            ideal_sum += gain_used() / 1024.0 * residue_now / 65536.0;
        end
        $display("%s: %0d edges, mean code %.4f, mean g r %.4f", label, edges, code_sum / edges, ideal_sum / edges);
        verify(code_sum - ideal_sum < bound && ideal_sum - code_sum < bound,
               $sformatf("%s: code sum %.3f against g r sum %.3f", label, code_sum, ideal_sum));
    endtask

    initial begin
        int     code_now;
        longint residue_now;

        // assert reset with the clock stopped
        #1;
        rst_n = 1'b0;
        #1;
        verify(p == 3'd2, "p during reset, n = 10");
        verify(code == 7'd0 && residue_q == 16'd0 && valid == 1'b0, "outputs during reset");
        verify_known();

        // follow n during reset
        for (int value = 8; value <= 12; value++) begin
            n = 4'(value);
            #10;
            verify(p == 3'(value - 8), $sformatf("p %0d during reset for n %0d", p, value));
        end
        n = 4'd10;
        $display("reset values checked");

        // check the accumulator, the carry and the sign pairing
        gain = 17'd82227;
        reset_all();
        dump = 1'b1;
        cycle(code_now, residue_now);
        verify(valid == 1'b0, "valid on the first falling edge");
        cycle(code_now, residue_now);
        verify(valid == 1'b1, "valid missing on the second falling edge");
        run_codes(200, 1.0, "n 10, f 3333, g 80.30");
        dump = 1'b0;
        $display("accumulator, carry and sign pairing checked");

        // round with error feedback over many residues
        f = 16'd12345;
        gain = 17'd53700;
        reset_all();
        run_codes(3000, 1.0, "n 10, f 12345, g 52.44");

        // keep the mean on a word of four residues
        f = 16'h4000;
        gain = 17'd103219;
        reset_all();
        run_codes(1000, 1.0, "n 10, f 4000, g 100.80");

        // clamp the gain with r near 1 (f = ffff walks r down from 1)
        f = 16'hFFFF;
        gain = 17'd131051;
        reset_all();
        for (int k = 0; k < 3; k++) cycle(code_now, residue_now);
        for (int k = 0; k < 600; k++) begin
            cycle(code_now, residue_now);
            verify(code_now >= 125, $sformatf("code %0d at residue %0d, gain 127.98", code_now, residue_now));
        end
        verify(dut.gain_q == 17'd130048, "gain 127.98 not clamped to 127.0");
        gain = 17'h1FFFF;
        cycle(code_now, residue_now);
        verify(dut.gain_q == 17'd130048, "largest gain word not clamped");
        reset_all();
        run_codes(400, 1.0, "n 10, f ffff, g 127.999 clamped");

        // carry with the smallest and largest n
        f = 16'hA000;
        gain = 17'd40960;
        n = 4'd8;
        reset_all();
        run_codes(50, 1.0, "n 8, f a000, g 40");
        n = 4'd12;
        f = 16'h0000;
        reset_all();
        run_codes(20, 0.01, "n 12, f 0, g 40");
        $display("gain clamp, saturation and carry checked");

        // reset in mid cycle with fb high
        n = 4'd11;
        f = 16'h7777;
        reset_all();
        run_codes(7, 1.0, "n 11, f 7777");
        fb = 1'b1;
        #3000;
        rst_n = 1'b0;
        #10;
        verify(p == 3'd3 && code == 7'd0 && residue_q == 16'd0 && valid == 1'b0,
               "outputs after mid-cycle reset");
        verify(dut.acc == 16'd0 && dut.error == 12'h800, "accumulator and error after mid-cycle reset");
        verify_known();
        fb = 1'b0;
        #2000;
        $display("mid-cycle reset checked");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
