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
    localparam logic [25:0] HALF = 26'h2000000;

    logic [15:0] acc;
    logic        carry;
    logic [25:0] error;
    logic [15:0] residue_prev;
    logic        seeded;
    logic        paired;

    logic [16:0] sum;
    logic [16:0] gain_used;
    logic [33:0] level;

    // step the accumulator
    assign sum = {1'b0, acc} + {1'b0, f};

    // Clamp the gain at 127.0. The clamp alone keeps the code below 128, and the
    // saturation further down stays as a guard against a later change of the clamp.
    assign gain_used = (gain > GAIN_MAX) ? GAIN_MAX : gain;

    // Keep the rounding error plus one half in the error register (units of 2^-26),
    // so rounding half up is a plain truncation of level.
    assign level = 34'(gain_used) * 34'(sum[15:0]) + 34'(error);

    // Decode p from the registered carry, so it reads n - 8 during reset and
    // settles just after each rising edge, long before the divider samples it.
    assign p = 3'(n + 4'(carry) - 4'd8);

    // round the scaled residue and keep its error
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            acc          <= '0;
            carry        <= 1'b0;
            error        <= HALF;
            code         <= '0;
            residue_prev <= '0;
            seeded       <= 1'b0;
            paired       <= 1'b0;
        end else begin
            acc          <= sum[15:0];
            carry        <= sum[16];
            error        <= level[25:0];
            code         <= (level[33:26] > 8'd127) ? 7'd127 : level[32:26];
            residue_prev <= acc;
            seeded       <= 1'b1;
            paired       <= seeded;
        end
    end

    // Capture the bbpd sign on the falling edge, clear of its clock-to-output time.
    // residue_prev then holds the residue whose code delayed the edge the bbpd sampled.
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) begin
            sign_q    <= 1'b0;
            residue_q <= '0;
            valid     <= 1'b0;
        end else begin
            sign_q    <= sign;
            residue_q <= residue_prev;
            valid     <= paired;
        end
    end

endmodule
