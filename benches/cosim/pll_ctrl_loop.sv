// pll_ctrl wrapper for ngspice d_cosim

`timescale 1ps / 1ps

module pll_ctrl_loop #(
    parameter int N = 10,
    parameter int F = 0,
    parameter int BAND = 8,
    parameter int GAIN = 65536,
    parameter int BBPD_TRIM = 32,
    parameter int SPAN_TRIM = 0,
    parameter int MU = 16'h005A
) (
    input  logic [3:0]  pins,
    output logic [27:0] word
);

    localparam int STEP = 10;

    logic        ref_pin, fb_pin, rst_n, sign;
    logic        preload, tick;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [3:0]  band;
    logic        hold, hsel;
    logic [2:0]  p;
    logic [6:0]  code;
    logic [3:0]  span_trim;
    logic [5:0]  bbpd_trim;
    logic        locked, cal_fail;

    // d_cosim maps the first node of each vector onto the most significant bit
    assign {ref_pin, fb_pin, rst_n, sign} = pins;

    pll_ctrl core (
        .ref_clk (preload ? tick : ref_pin),
        .fb      (preload ? tick : fb_pin),
        .rst_n, .sign, .addr, .wdata, .we, .rdata, .band, .hold, .hsel, .p, .code,
        .span_trim, .bbpd_trim, .locked, .cal_fail
    );

    // Show the analog the preset while the registers are written, so the transistors
    // start from it exactly as with static controls.
    always_comb begin
        if (preload)
            word = {4'(BAND), 1'b0, 1'b0, 3'(N - 8), 7'd0, 4'(SPAN_TRIM), 6'(BBPD_TRIM), 1'b0, 1'b0};
        else
            word = {band, hold, hsel, p, code, span_trim, bbpd_trim, locked, cal_fail};
    end

    task automatic pulse(input int count);
        repeat (count) begin
            #STEP tick = 1'b1;
            #STEP tick = 1'b0;
        end
    endtask

    task automatic write(input logic [3:0] register, input logic [15:0] value);
        addr = register;
        wdata = value;
        we = 1'b1;
        pulse(1);
        we = 1'b0;
    endtask

    // Write the preset registers on a clock of the wrapper's own, 10 ps a phase, once
    // reset is released. Both clock inputs of pll_ctrl take that clock, and are handed to
    // the analog edges while fb is low, so the hand-over makes no edge of its own.
    initial begin
        preload = 1'b1;
        tick = 1'b0;
        we = 1'b0;
        addr = '0;
        wdata = '0;
        @(posedge rst_n);
        pulse(4);
        write(4'd1, 16'(N));
        write(4'd2, 16'(F));
        write(4'd0, 16'h0001);
        write(4'd3, 16'(BAND));
        write(4'd4, 16'(GAIN >> 1));
        write(4'd5, 16'(MU));
        write(4'd6, 16'(BBPD_TRIM));
        write(4'd7, 16'(SPAN_TRIM));
        pulse(12);
        write(4'd0, 16'h0006);
        pulse(12);
        wait (!fb_pin && !ref_pin);
        preload = 1'b0;
    end

endmodule
