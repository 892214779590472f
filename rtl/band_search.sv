// Ring band search by counting

module band_search #(
    parameter int SETTLE = 32,
    parameter int WINDOW = 256,
    parameter int TARGET = 256
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        preset,
    input  logic [3:0]  preset_band,
    input  logic [11:0] fb_count,
    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic [3:0]  band,
    output logic        hsel,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, COMPARING, JUDGING} step_t;

    step_t       step;
    logic        neighbours;
    logic [3:0]  bit_mask;
    logic [3:0]  result;
    logic [3:0]  trial;
    logic [15:0] measured;
    logic [8:0]  timer;
    logic [11:0] count_start;
    logic [11:0] low;
    logic [11:0] high;
    logic        brackets_q;
    logic        too_fast_q;
    logic [12:0] centre_q;
    logic [12:0] distance_q;

    logic        have_bracket;
    logic [3:0]  bracket_band;
    logic [12:0] bracket_offset;
    logic [11:0] bracket_low;
    logic [11:0] bracket_high;
    logic [3:0]  nearest_band;
    logic [12:0] nearest_distance;
    logic [11:0] nearest_low;
    logic [11:0] nearest_high;

    logic [11:0] slow_count;
    logic [11:0] fast_count;
    logic        brackets;
    logic [12:0] centre_offset;
    logic [12:0] distance;
    logic        too_fast;
    logic [3:0]  next_result;
    logic [3:0]  upper;

    // judge the band just counted at both levels
    assign slow_count = (low < high) ? low : high;
    assign fast_count = (low < high) ? high : low;
    assign brackets = (slow_count <= 12'(TARGET)) && (fast_count >= 12'(TARGET));
    assign centre_offset = ({1'b0, low} + {1'b0, high} >= 13'(2 * TARGET))
                         ? {1'b0, low} + {1'b0, high} - 13'(2 * TARGET)
                         : 13'(2 * TARGET) - {1'b0, low} - {1'b0, high};
    assign distance = (slow_count > 12'(TARGET)) ? 13'(slow_count - 12'(TARGET)) : 13'(12'(TARGET) - fast_count);
    assign too_fast = ({1'b0, low} + {1'b0, high}) > 13'(2 * TARGET);
    assign next_result = (!neighbours && too_fast_q) ? trial : result;
    assign upper = next_result + 4'd1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step             <= IDLE;
            busy             <= 1'b0;
            done             <= 1'b0;
            failed           <= 1'b0;
            band             <= 4'd8;
            hsel             <= 1'b0;
            count_low        <= '0;
            count_high       <= '0;
            neighbours       <= 1'b0;
            bit_mask         <= '0;
            result           <= '0;
            trial            <= '0;
            measured         <= '0;
            timer            <= '0;
            count_start      <= '0;
            low              <= '0;
            high             <= '0;
            brackets_q       <= 1'b0;
            too_fast_q       <= 1'b0;
            centre_q         <= '0;
            distance_q       <= '0;
            have_bracket     <= 1'b0;
            bracket_band     <= '0;
            bracket_offset   <= '0;
            bracket_low      <= '0;
            bracket_high     <= '0;
            nearest_band     <= '0;
            nearest_distance <= '1;
            nearest_low      <= '0;
            nearest_high     <= '0;
        end else begin
            done <= 1'b0;

            // start, or start over, from the middle band
            if (start) begin
                step             <= SETTLING;
                busy             <= 1'b1;
                failed           <= 1'b0;
                neighbours       <= 1'b0;
                bit_mask         <= 4'b0100;
                result           <= '0;
                trial            <= 4'd8;
                band             <= 4'd8;
                hsel             <= 1'b0;
                measured         <= '0;
                timer            <= '0;
                have_bracket     <= 1'b0;
                nearest_distance <= '1;
            end else case (step)
                IDLE: begin
                    if (preset) begin
                        band       <= preset_band;
                        failed     <= 1'b0;
                        count_low  <= '0;
                        count_high <= '0;
                    end
                end

                SETTLING: begin
                    if (timer == 9'(SETTLE - 1)) begin
                        step        <= COUNTING;
                        timer       <= '0;
                        count_start <= fb_count;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                COUNTING: begin
                    if (timer != 9'(WINDOW - 1)) begin
                        timer <= timer + 9'd1;
                    end else if (!hsel) begin

                        // count the same band at the upper level
                        low   <= fb_count - count_start;
                        hsel  <= 1'b1;
                        timer <= '0;
                        step  <= SETTLING;
                    end else begin
                        high <= fb_count - count_start;
                        step <= COMPARING;
                    end
                end

                COMPARING: begin
                    brackets_q <= brackets;
                    too_fast_q <= too_fast;
                    centre_q   <= centre_offset;
                    distance_q <= distance;
                    step       <= JUDGING;
                end

                JUDGING: begin
                    // keep the best bracket and the nearest miss
                    measured[trial] <= 1'b1;
                    if (brackets_q && (!have_bracket || centre_q < bracket_offset)) begin
                        have_bracket   <= 1'b1;
                        bracket_band   <= trial;
                        bracket_offset <= centre_q;
                        bracket_low    <= low;
                        bracket_high   <= high;
                    end
                    if (!brackets_q && distance_q < nearest_distance) begin
                        nearest_band     <= trial;
                        nearest_distance <= distance_q;
                        nearest_low      <= low;
                        nearest_high     <= high;
                    end

                    // step the binary search, then try both bands around its result
                    result <= next_result;
                    hsel   <= 1'b0;
                    timer  <= '0;
                    step   <= SETTLING;
                    if (!neighbours && bit_mask != 4'd0) begin
                        trial    <= next_result | bit_mask;
                        band     <= next_result | bit_mask;
                        bit_mask <= bit_mask >> 1;
                    end else if (!measured[next_result] && next_result != trial) begin
                        neighbours <= 1'b1;
                        trial      <= next_result;
                        band       <= next_result;
                    end else if (next_result != 4'd15 && !measured[upper] && upper != trial) begin
                        neighbours <= 1'b1;
                        trial      <= upper;
                        band       <= upper;
                    end else begin
                        step <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (brackets_q && (!have_bracket || centre_q < bracket_offset)) begin
                            band       <= trial;
                            count_low  <= low;
                            count_high <= high;
                        end else if (have_bracket) begin
                            band       <= bracket_band;
                            count_low  <= bracket_low;
                            count_high <= bracket_high;
                        end else begin
                            failed <= 1'b1;
                            if (distance_q < nearest_distance) begin
                                band       <= trial;
                                count_low  <= low;
                                count_high <= high;
                            end else begin
                                band       <= nearest_band;
                                count_low  <= nearest_low;
                                count_high <= nearest_high;
                            end
                        end
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
