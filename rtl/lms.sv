// Sign-LMS gain calibration and bbpd centring

module lms (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        sign_q,
    input  logic [15:0] residue_q,
    input  logic        valid,
    input  logic [15:0] f,
    input  logic [3:0]  mu_fine,
    input  logic [3:0]  mu_coarse,
    input  logic        run,
    input  logic        centre,
    input  logic [16:0] gain_load,
    input  logic [2:0]  gain_tag,
    input  logic        coarse,
    input  logic [5:0]  trim_load,
    input  logic [2:0]  trim_tag,
    output logic [16:0] gain,
    output logic [5:0]  trim,
    output logic        cal_fail,
    output logic        settled
);

    localparam logic [16:0] GAIN_MAX = 17'd130048;  // 127.0 in 7.10
    localparam logic [16:0] GAIN_RESET = 17'd65536;
    localparam logic [15:0] NEAR_INTEGER = 16'd1800;
    localparam logic signed [15:0] DEAD_ZONE = 16'sd1024;
    localparam int COARSE_UPDATES = 4096;
    localparam int WINDOW = 1024;
    localparam int FAIL_COUNT = 768;
    localparam int CENTRE_SAMPLES = 256;
    localparam int CENTRE_QUICK = 64;
    localparam int CENTRE_QUICK_BAND = 24;
    localparam logic [9:0] TRIM_TOP = {6'd63, 4'd0};

    logic        sign_late;
    logic [15:0] residue;
    logic        paired;
    logic        sign_filtered;
    logic        paired_filtered;
    logic        sign_used;
    logic        paired_used;
    logic signed [15:0] difference;
    logic signed [16:0] deviation_filtered;
    logic signed [16:0] deviation_used;
    logic [2:0]  gain_seen;
    logic [2:0]  trim_seen;
    logic [12:0] updates;
    logic [10:0] window_count;
    logic [10:0] limit_count;
    logic [23:0] mean;
    logic [15:0] residue_prev;
    logic signed [15:0] highpass;
    logic [8:0]  centre_count;
    logic [8:0]  ones;
    logic [9:0]  trim_fine;
    logic signed [5:0]  centre_step;
    logic        centre_apply;
    logic signed [11:0] lean;
    logic signed [5:0]  lean_step;
    logic signed [11:0] trim_next;
    logic [6:0]  dither;

    logic        near_integer;
    logic        update;
    logic [16:0] fine_step;
    logic [16:0] coarse_step;
    logic [16:0] step;
    logic signed [16:0] deviation;
    logic signed [15:0] highpass_next;
    logic signed [12:0] residue_step;
    logic        regressor_high;
    logic        regressor_zero;
    logic        at_limit;

    assign near_integer = (f < NEAR_INTEGER) || (f > 16'(17'd65536 - 17'(NEAR_INTEGER)));
    assign update = run && paired_used && (f != 16'd0);

    // pick the step
    assign step = settled ? fine_step : coarse_step;

    // regressor: residue less its running mean
    assign deviation = 17'(signed'({1'b0, residue})) - 17'(signed'({1'b0, mean[23:8]}));

    // Near an integer word the loop follows the slow residue ramp, so the residue
    // (its top 12 bits) goes through a first-order high-pass near the loop bandwidth,
    // y = 7/8 (y + r - r_prev), with the input side scaled outside the recursion.
    // Only the few edges after each wrap carry the gain error, and the ramp between
    // wraps would let a bbpd offset walk the gain, so small outputs make no update.
    assign residue_step = 13'(signed'({1'b0, residue[15:4]})) - 13'(signed'({1'b0, residue_prev[15:4]}));
    assign highpass_next = highpass - (highpass >>> 3) + difference;

    assign regressor_high = near_integer ? (highpass > 0) : (deviation_used > 0);
    assign regressor_zero = near_integer ? (highpass < DEAD_ZONE && highpass > -DEAD_ZONE)
                                         : (deviation_used == 0);

    assign at_limit = (gain <= coarse_step) || (gain >= GAIN_MAX - coarse_step);

    // Decode both steps, never below one LSB of the 7.10 word. A new MU reaches the steps one
    // edge late, which no one outside can see, because MU crosses through a synchroniser.
    // Reset gives the steps of the reset MU (10 and 5).
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fine_step   <= 17'd1;
            coarse_step <= 17'd32;
        end else begin
            fine_step   <= 17'd1 << ((mu_fine > 4'd10) ? 4'd0 : 4'd10 - mu_fine);
            coarse_step <= 17'd1 << ((mu_coarse > 4'd10) ? 4'd0 : 4'd10 - mu_coarse);
        end
    end

    // Retime the pair taken on the falling edge, so every path below has a whole cycle.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            sign_late <= 1'b0;
            residue   <= '0;
            paired    <= 1'b0;
        end else begin
            sign_late <= sign_q;
            residue   <= residue_q;
            paired    <= valid;
        end
    end

    // Filter the residue over two edges, the sign and the mean deviation keeping pace.
    // The mean moves by 1/256 of the deviation of the sample before.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            mean               <= 24'h800000;
            residue_prev       <= '0;
            difference         <= '0;
            deviation_filtered <= '0;
            sign_filtered      <= 1'b0;
            paired_filtered    <= 1'b0;
            highpass           <= '0;
            deviation_used     <= '0;
            sign_used          <= 1'b0;
            paired_used        <= 1'b0;
        end else begin
            paired_filtered <= paired;
            paired_used     <= paired_filtered;
            if (paired) begin
                mean               <= mean + 24'(deviation_filtered);
                residue_prev       <= residue;
                difference         <= 16'(residue_step) - 16'(residue_step >>> 3);
                deviation_filtered <= deviation;
                sign_filtered      <= sign_late;
            end
            if (paired_filtered) begin
                highpass       <= highpass_next;
                deviation_used <= deviation_filtered;
                sign_used      <= sign_filtered;
            end
        end
    end

    // update the gain
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gain         <= GAIN_RESET;
            gain_seen    <= '0;
            updates      <= '0;
            settled      <= 1'b0;
            window_count <= '0;
            limit_count  <= '0;
            cal_fail     <= 1'b0;
        end else if (gain_tag != gain_seen) begin
            gain_seen    <= gain_tag;
            gain         <= (gain_load > GAIN_MAX) ? GAIN_MAX : gain_load;
            updates      <= coarse ? 13'd0 : 13'(COARSE_UPDATES);
            settled      <= !coarse;
            window_count <= '0;
            limit_count  <= '0;
            if (coarse) cal_fail <= 1'b0;
        end else if (update) begin

            // A late edge (sign 1) on a high regressor means the DTC gain is too high.
            if (!regressor_zero) begin
                if (sign_used == regressor_high)
                    gain <= (gain > step) ? gain - step : '0;
                else
                    gain <= (gain < GAIN_MAX - step) ? gain + step : GAIN_MAX;
            end

            // settled is a flop that equals updates == COARSE_UPDATES, so the step waits for no compare
            if (!settled) begin
                updates <= updates + 13'd1;
                settled <= (updates == 13'(COARSE_UPDATES - 1));
            end

            // Judge the gain once a window. Both counts are compared before at_limit
            // picks one, to keep the gain compare off the end of the path.
            if (window_count == 11'(WINDOW - 1)) begin
                cal_fail     <= at_limit ? (limit_count >= 11'(FAIL_COUNT - 1)) : (limit_count >= 11'(FAIL_COUNT));
                window_count <= '0;
                limit_count  <= '0;
            end else begin
                window_count <= window_count + 11'd1;
                limit_count  <= at_limit ? limit_count + 11'd1 : limit_count;
            end
        end
    end

    // Centre the bbpd on the mean sign. The trim keeps four fractional bits, and a dither of the
    // fraction from edge to edge sets the decision point between two codes, because a sign-LMS
    // stalls where its gain-error pattern no longer spans the leftover offset, and a whole trim
    // step (5 to 9 ps) leaves more than the gain limit allows.
    // The step from a count's lean is registered and added one edge later, so the count, its
    // rounding and the clamped add do not form one path. The next count starts on that edge.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            trim_fine    <= {6'd32, 4'd0};
            trim_seen    <= '0;
            centre_count <= '0;
            ones         <= '0;
            centre_step  <= '0;
            centre_apply <= 1'b0;
        end else if (trim_tag != trim_seen) begin
            trim_seen    <= trim_tag;
            trim_fine    <= {trim_load, 4'd0};
            centre_count <= '0;
            ones         <= '0;
            centre_apply <= 1'b0;
        end else if (centre_apply) begin
            // add the registered step and clamp
            if (trim_next < 0)
                trim_fine <= '0;
            else if (trim_next > 12'(TRIM_TOP))
                trim_fine <= TRIM_TOP;
            else
                trim_fine <= 10'(trim_next);
            centre_apply <= 1'b0;
            if (centre && paired) begin
                centre_count <= centre_count + 9'd1;
                ones         <= ones + 9'(sign_late);
            end else if (!centre) begin
                centre_count <= '0;
                ones         <= '0;
            end
        end else if (centre && paired) begin
            // Step a whole code after a quarter of the count while the signs lean hard one way,
            // so a large offset is taken out within the centring time.
            if (centre_count == 9'(CENTRE_QUICK - 1)
                    && (ones + 9'(sign_late) > 9'(CENTRE_QUICK / 2 + CENTRE_QUICK_BAND)
                        || ones + 9'(sign_late) < 9'(CENTRE_QUICK / 2 - CENTRE_QUICK_BAND))) begin
                if (ones + 9'(sign_late) > 9'(CENTRE_QUICK / 2))
                    trim_fine <= (trim_fine > TRIM_TOP - 10'd16) ? TRIM_TOP : trim_fine + 10'd16;
                else
                    trim_fine <= (trim_fine < 10'd16) ? 10'd0 : trim_fine - 10'd16;
                centre_count <= '0;
                ones         <= '0;
            end else if (centre_count == 9'(CENTRE_SAMPLES - 1)) begin
                // step by an eighth of the count's lean, in sixteenths of a code, rounded toward zero
                centre_step  <= lean_step;
                centre_apply <= 1'b1;
                centre_count <= '0;
                ones         <= '0;
            end else begin
                centre_count <= centre_count + 9'd1;
                ones         <= ones + 9'(sign_late);
            end
        end else if (!centre) begin
            centre_count <= '0;
            ones         <= '0;
        end
    end

    assign lean = 12'(ones + 9'(sign_late)) - 12'(CENTRE_SAMPLES / 2);
    assign lean_step = 6'((lean < 0) ? -((-lean) >>> 3) : (lean >>> 3));
    assign trim_next = 12'(signed'({2'b0, trim_fine})) + 12'(centre_step);

    // Dither the trim fraction against a pseudo-random sequence. A first-order dither would repeat
    // with a short period, and at a word such as F = 0x8000 that period lines up with the residues
    // and biases the gain.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            dither <= 7'h5A;
            trim   <= 6'd32;
        end else begin
            dither <= {dither[5:0], dither[6] ^ dither[5]};
            trim   <= (dither[3:0] < trim_fine[3:0] && trim_fine[9:4] != 6'd63) ? trim_fine[9:4] + 6'd1
                                                                              : trim_fine[9:4];
        end
    end

endmodule
