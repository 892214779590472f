// Fractional-N accumulator and DTC code

module fracn (
    input  logic        fb,
    input  logic        rst_n,
    input  logic [3:0]  n,
    input  logic [15:0] f,
    input  logic [16:0] gain,
    input  logic        sign,
    output logic [2:0]  p,
    output logic [6:0]  code,
    output logic        sign_q,
    output logic [15:0] residue_q,
    output logic        valid
);

    localparam logic [16:0] GAIN_MAX = 17'd130048;  // 127.0 in 7.10
    localparam logic [11:0] HALF = 12'h800;

    // p and the code carry the same step, three steps behind the accumulator. The residue
    // waits one edge as the multiplier operand, then one edge each in the partial products
    // and the product. Both leave one edge ahead of the register that takes them: the DTC's
    // own on fb, and the modulus register on the divider's next out edge.
    logic [15:0] acc;
    logic [3:0]  carry;
    logic [15:0] residue_1, residue_2, residue_3, residue_4, residue_5;
    logic [16:0] gain_q;
    logic [18:0] triple_q;
    logic [20:0] partial [4];
    logic [18:0] product;
    logic [11:0] error;
    logic        seeded;
    logic        paired;

    logic [16:0] gain_capped;
    logic [16:0] sum;
    logic [33:0] product_sum;
    logic [19:0] level;

    // step the accumulator
    assign sum = {1'b0, acc} + {1'b0, f};

    assign gain_capped = (gain > GAIN_MAX) ? GAIN_MAX : gain;

    // Round the product to 12 fractional bits, and keep the rounding error plus one
    // half in the error register, so rounding half up is a plain truncation of level.
    assign product_sum = 34'({partial[3], 12'd0}) + 34'({partial[2], 8'd0}) + 34'({partial[1], 4'd0})
                       + 34'(partial[0]) + 34'h2000;
    assign level = 20'(product) + 20'(error);

    // Multiply by a nibble as two digits of base 4, picking 0, g, 2g or the stored 3g,
    // so the partial-product stage holds one add and no carry-save rows.
    function automatic logic [18:0] digit_product(input logic [1:0] digit);
        case (digit)
            2'd0:    digit_product = '0;
            2'd1:    digit_product = 19'(gain_q);
            2'd2:    digit_product = {1'b0, gain_q, 1'b0};
            default: digit_product = triple_q;
        endcase
    endfunction

    function automatic logic [20:0] nibble_product(input logic [3:0] nibble);
        nibble_product = 21'(digit_product(nibble[1:0])) + {digit_product(nibble[3:2]), 2'b00};
    endfunction

    // Decode p from the oldest carry, so it reads n - 8 during reset.
    assign p = 3'(n + 4'(carry[0]) - 4'd8);

    // pipeline the residue, the product and the rounding
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            acc          <= '0;
            carry        <= '0;
            residue_1    <= '0;
            residue_2    <= '0;
            residue_3    <= '0;
            residue_4    <= '0;
            residue_5    <= '0;
            gain_q       <= '0;
            triple_q     <= '0;
            partial[0]   <= '0;
            partial[1]   <= '0;
            partial[2]   <= '0;
            partial[3]   <= '0;
            product      <= '0;
            error        <= HALF;
            code         <= '0;
            seeded       <= 1'b0;
            paired       <= 1'b0;
        end else begin
            acc          <= sum[15:0];
            carry        <= {sum[16], carry[3:1]};
            residue_1    <= acc;
            residue_2    <= residue_1;
            residue_3    <= residue_2;
            residue_4    <= residue_3;
            residue_5    <= residue_4;
            gain_q       <= gain_capped;
            triple_q     <= 19'(gain_capped) * 19'd3;
            partial[0]   <= nibble_product(acc[3:0]);
            partial[1]   <= nibble_product(acc[7:4]);
            partial[2]   <= nibble_product(acc[11:8]);
            partial[3]   <= nibble_product(acc[15:12]);
            product      <= product_sum[32:14];
            error        <= level[11:0];
            code         <= (level[19:12] > 8'd127) ? 7'd127 : level[18:12];
            seeded       <= 1'b1;
            paired       <= seeded;
        end
    end

    // Capture the bbpd sign on the falling edge, clear of its clock-to-output time. The flop has no
    // reset, because the reset net would then have half an fb high time to reach it, and valid
    // keeps it out of use until it holds a sign.
    always_ff @(negedge fb) begin
        sign_q <= sign;
    end

    // residue_5 holds the residue whose code delayed the edge the bbpd sampled from the rising edge
    // on, so it and valid go to the LMS on the rising edge with no half-cycle register.
    assign residue_q = residue_5;
    assign valid = paired;

endmodule
