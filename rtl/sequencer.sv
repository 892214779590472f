// Start-up, calibration and rate-change sequencer

module sequencer #(
    parameter int BIAS_WAIT = 128,
    parameter int CLOSE_WAIT = 32,
    parameter int LOCK_TIMEOUT = 32,
    parameter int CENTRE_WINDOWS = 8,
    parameter int CALIBRATE_WINDOWS = 32,
    parameter int SLEW_TIMEOUT = 16,
    parameter int LOCKED_WINDOWS = 4,
    parameter int WALK_HOLD_WINDOWS = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // control
    input  logic        start,
    input  logic        preset,
    input  logic        cal_off,
    input  logic        load,
    input  logic [3:0]  program_n,
    input  logic [15:0] program_f,
    input  logic [16:0] preset_gain,
    input  logic [5:0]  preset_trim,
    input  logic [3:0]  preset_span,

    // blocks
    input  logic        internal_lock,
    input  logic        window_tick,
    input  logic        stalled,
    input  logic        search_done,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [16:0] gain_in_use,
    input  logic        crossing_idle,
    output logic        search_start,
    output logic        search_preset,
    output logic        lock_restart,

    // loop
    output logic        hold,
    output logic        code_zero,
    output logic        locked,
    output logic [3:0]  span_trim,
    output logic [3:0]  state,
    output logic        watchdog_event,

    // settings for the fb domain
    output logic [3:0]  work_n,
    output logic [15:0] work_f,
    output logic [16:0] gain_load,
    output logic [2:0]  gain_tag,
    output logic        coarse,
    output logic [5:0]  trim_load,
    output logic [2:0]  trim_tag,
    output logic        lms_run,
    output logic        centre_run
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] CLOSE = 4'd3;
    localparam logic [3:0] LOCK_WAIT = 4'd4;
    localparam logic [3:0] CENTRE = 4'd5;
    localparam logic [3:0] CALIBRATE = 4'd6;
    localparam logic [3:0] RUN = 4'd7;
    localparam logic [3:0] RATE = 4'd8;
    localparam logic [3:0] SLEW = 4'd9;

    localparam logic [16:0] GAIN_MAX = 17'd130048;   // 127.0
    localparam logic [16:0] GAIN_HIGH = 17'd129024;  // 126.0, read as the cap
    localparam logic [16:0] GAIN_LOW = 17'd40960;    // 40.0
    localparam logic [16:0] GAIN_WALK_LOW = 17'd65536;  // 64.0, the top code 0.4 ns ahead of the input fall
    localparam logic [15:0] NEAR_INTEGER = 16'd1800;

    typedef enum logic [2:0] {
        PRODUCT, MULTIPLY, DIVIDE, COMPARE, DECIDE, SEND, WAIT_SENT
    } rate_step_t;

    typedef enum logic [1:0] {SCALE, LOW_EDGE, HIGH_EDGE} product_t;

    typedef enum logic [1:0] {WATCH, RESCALE, STEP} walk_step_t;

    logic [15:0] timer;
    logic [5:0]  windows;
    logic        calibrated;
    logic        lock_seen;
    logic        stalled_before;
    logic [2:0]  held_windows;
    logic        span_raised;
    logic [16:0] gain_high;
    logic        span_lowered;
    logic        bracket_valid;
    logic [19:0] search_word;
    logic [11:0] bracket_low;
    logic [11:0] bracket_high;

    rate_step_t  rate_step;
    logic [5:0]  iteration;
    logic [37:0] accumulator;
    product_t    product;
    logic [37:0] multiplicand;
    logic [19:0] multiplier;
    logic [20:0] remainder;
    logic [37:0] low_edge;
    logic [37:0] high_edge;
    logic [16:0] gain_scaled;
    logic        slew;
    logic        word_above;
    logic [25:0] program_scaled;
    logic [25:0] work_high;
    logic [25:0] work_low;
    logic [19:0] rate_word;

    walk_step_t  walk_step;
    logic        walk_up;
    logic [2:0]  walk_wait;
    logic        walk_high;
    logic        walk_low;
    logic [16:0] walk_gain;

    logic [19:0] work_word;
    logic [19:0] program_word;
    logic        program_near;
    logic [37:0] target_edge;
    logic [20:0] remainder_next;

    assign work_word = {work_n, work_f};

    // Raise the span while the gain at the calibrating word would pass 126 at 0.8 GHz, 126 * 8 / (N + 1),
    // so a later rate change anywhere in 0.8 to 1.2 GHz keeps the gain under the cap.
    always_comb begin
        case (work_n)
            4'd8:    gain_high = 17'd114688;  // 112.0
            4'd9:    gain_high = 17'd103219;  // 100.8
            4'd10:   gain_high = 17'd93836;   // 91.6
            4'd11:   gain_high = 17'd86016;   // 84.0
            4'd12:   gain_high = 17'd79399;   // 77.5
            default: gain_high = (work_n < 4'd8) ? GAIN_HIGH : 17'd79399;
        endcase
    end
    assign program_word = {program_n, program_f};
    assign program_near = (program_f < NEAR_INTEGER) || (program_f > 16'(17'd65536 - 17'(NEAR_INTEGER)));
    assign target_edge = {rate_word, 8'd0};
    assign remainder_next = {remainder[19:0], accumulator[37]};

    // Gain ratio of one span step, the leg units left on (55 - 2.8 t) at the new trim over the old,
    // in 1.14. Units set the LSB within a few percent at every corner, and the LMS takes out the rest.
    function automatic logic [14:0] span_ratio(input logic [3:0] trim, input logic up);
        case ({up, trim})
            {1'b1, 4'd0}:  span_ratio = 15'd15550;
            {1'b1, 4'd1}:  span_ratio = 15'd15505;
            {1'b1, 4'd2}:  span_ratio = 15'd15455;
            {1'b1, 4'd3}:  span_ratio = 15'd15400;
            {1'b1, 4'd4}:  span_ratio = 15'd15337;
            {1'b1, 4'd5}:  span_ratio = 15'd15265;
            {1'b1, 4'd6}:  span_ratio = 15'd15183;
            {1'b1, 4'd7}:  span_ratio = 15'd15088;
            {1'b1, 4'd8}:  span_ratio = 15'd14977;
            {1'b1, 4'd9}:  span_ratio = 15'd14845;
            {1'b1, 4'd10}: span_ratio = 15'd14685;
            {1'b1, 4'd11}: span_ratio = 15'd14488;
            {1'b1, 4'd12}: span_ratio = 15'd14240;
            {1'b1, 4'd13}: span_ratio = 15'd13918;
            {1'b1, 4'd14}: span_ratio = 15'd13481;
            {1'b0, 4'd1}:  span_ratio = 15'd17263;
            {1'b0, 4'd2}:  span_ratio = 15'd17313;
            {1'b0, 4'd3}:  span_ratio = 15'd17368;
            {1'b0, 4'd4}:  span_ratio = 15'd17431;
            {1'b0, 4'd5}:  span_ratio = 15'd17503;
            {1'b0, 4'd6}:  span_ratio = 15'd17585;
            {1'b0, 4'd7}:  span_ratio = 15'd17680;
            {1'b0, 4'd8}:  span_ratio = 15'd17791;
            {1'b0, 4'd9}:  span_ratio = 15'd17923;
            {1'b0, 4'd10}: span_ratio = 15'd18083;
            {1'b0, 4'd11}: span_ratio = 15'd18280;
            {1'b0, 4'd12}: span_ratio = 15'd18528;
            {1'b0, 4'd13}: span_ratio = 15'd18850;
            {1'b0, 4'd14}: span_ratio = 15'd19287;
            {1'b0, 4'd15}: span_ratio = 15'd19913;
            default:       span_ratio = 15'd16384;
        endcase
    endfunction

    // Walk the span in run between the cap's limit and the edge margin's.
    assign walk_high = gain_in_use >= gain_high && span_trim != 4'd15;
    assign walk_low = gain_in_use < GAIN_WALK_LOW && span_trim != 4'd0;
    assign walk_gain = accumulator[30:14];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            windows        <= '0;
            calibrated     <= 1'b0;
            lock_seen      <= 1'b0;
            stalled_before <= 1'b0;
            held_windows   <= '0;
            span_raised    <= 1'b0;
            span_lowered   <= 1'b0;
            bracket_valid  <= 1'b0;
            search_word    <= '0;
            bracket_low    <= '0;
            bracket_high   <= '0;
            search_start   <= 1'b0;
            search_preset  <= 1'b1;
            lock_restart   <= 1'b0;
            hold           <= 1'b1;
            code_zero      <= 1'b1;
            locked         <= 1'b0;
            span_trim      <= 4'd0;
            watchdog_event <= 1'b0;
            work_n         <= 4'd10;
            work_f         <= 16'd0;
            gain_load      <= 17'd65536;
            gain_tag       <= '0;
            coarse         <= 1'b0;
            trim_load      <= 6'd32;
            trim_tag       <= '0;
            lms_run        <= 1'b0;
            centre_run     <= 1'b0;
            rate_step      <= PRODUCT;
            iteration      <= '0;
            accumulator    <= '0;
            multiplicand   <= '0;
            product        <= SCALE;
            multiplier     <= '0;
            remainder      <= '0;
            low_edge       <= '0;
            high_edge      <= '0;
            gain_scaled    <= '0;
            slew           <= 1'b0;
            word_above     <= 1'b0;
            program_scaled <= '0;
            work_high      <= '0;
            work_low       <= '0;
            rate_word      <= '0;
            walk_step      <= WATCH;
            walk_up        <= 1'b0;
            walk_wait      <= '0;
        end else begin
            search_start   <= 1'b0;
            lock_restart   <= 1'b0;
            watchdog_event <= 1'b0;
            stalled_before <= stalled;
            if (window_tick) windows <= windows + 6'd1;

            // count the windows that the internal lock has held in run
            if (state != RUN || !internal_lock) held_windows <= '0;
            else if (window_tick && held_windows != 3'(LOCKED_WINDOWS)) held_windows <= held_windows + 3'd1;
            if (state != RUN) begin
                lock_seen <= 1'b0;
                walk_step <= WATCH;
                walk_wait <= '0;
            end

            if (!start) begin

                // follow the presets while idle
                state         <= IDLE;
                hold          <= 1'b1;
                code_zero     <= 1'b1;
                locked        <= 1'b0;
                lms_run       <= 1'b0;
                centre_run    <= 1'b0;
                calibrated    <= 1'b0;
                span_raised   <= 1'b0;
                span_lowered  <= 1'b0;
                bracket_valid <= 1'b0;
                search_preset <= 1'b1;
                span_trim     <= preset_span;
                work_n        <= program_n;
                work_f        <= program_f;
                if (gain_load != preset_gain || span_trim != preset_span) begin
                    gain_load <= preset_gain;
                    gain_tag  <= gain_tag + 3'd1;
                    coarse    <= 1'b0;
                end
                if (trim_load != preset_trim) begin
                    trim_load <= preset_trim;
                    trim_tag  <= trim_tag + 3'd1;
                end

            end else if (stalled && !stalled_before && state != IDLE && state != BIAS) begin

                // zero the code and search again when fb stops
                state          <= SEARCH;
                hold           <= 1'b1;
                code_zero      <= 1'b1;
                locked         <= 1'b0;
                lms_run        <= 1'b0;
                centre_run     <= 1'b0;
                search_start   <= 1'b1;
                watchdog_event <= 1'b1;

            end else begin
                case (state)
                    IDLE: begin
                        search_preset <= 1'b0;
                        timer         <= '0;
                        work_n        <= program_n;
                        work_f        <= program_f;
                        if (preset) begin
                            state      <= RUN;
                            hold       <= 1'b0;
                            code_zero  <= 1'b0;
                            calibrated <= 1'b1;
                            lms_run    <= !cal_off;
                            windows    <= '0;
                            gain_load  <= preset_gain;
                            gain_tag   <= gain_tag + 3'd1;
                            coarse     <= 1'b0;
                        end else begin
                            state <= BIAS;
                        end
                    end

                    // Calibrate a near-integer word first at a balanced word beside it. F = 0x9E37
                    // (0.618) spreads the residues over every code, so the gain fits the DTC's line,
                    // where F = 0x8000 would fit only the chord to its middle code.
                    BIAS: begin
                        timer <= timer + 16'd1;
                        if (timer == 16'(BIAS_WAIT - 1)) begin
                            if (program_near && !calibrated) begin
                                work_n <= (program_n == 4'd12) ? 4'd11 : program_n;
                                work_f <= 16'h9E37;
                            end else begin
                                work_n <= program_n;
                                work_f <= program_f;
                            end
                        end
                        if (timer >= 16'(BIAS_WAIT) && crossing_idle) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        hold       <= 1'b1;
                        code_zero  <= 1'b1;
                        locked     <= 1'b0;
                        lms_run    <= 1'b0;
                        centre_run <= 1'b0;
                        if (search_done) begin
                            state         <= CLOSE;
                            timer         <= '0;
                            bracket_valid <= 1'b1;
                            search_word   <= work_word;
                            bracket_low   <= count_low;
                            bracket_high  <= count_high;
                        end
                    end

                    CLOSE: begin
                        hold      <= 1'b0;
                        code_zero <= 1'b0;
                        timer     <= timer + 16'd1;
                        if (timer == 16'(CLOSE_WAIT - 1)) begin
                            state        <= LOCK_WAIT;
                            lock_restart <= 1'b1;
                            windows      <= '0;
                        end
                    end

                    LOCK_WAIT: begin
                        lms_run    <= calibrated && !cal_off;
                        centre_run <= 1'b0;
                        if (internal_lock) begin
                            windows <= '0;
                            if (!calibrated) begin
                                state      <= CENTRE;
                                centre_run <= !cal_off;
                            end else if (work_word != program_word) begin
                                state     <= RATE;
                                rate_step <= PRODUCT;
                            end else begin
                                state <= RUN;
                            end
                        end else if (windows == 6'(LOCK_TIMEOUT)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    CENTRE: begin
                        centre_run <= !cal_off;
                        if (windows == 6'(CENTRE_WINDOWS)) begin
                            state     <= CALIBRATE;
                            windows   <= '0;
                            gain_load <= gain_in_use;
                            gain_tag  <= gain_tag + 3'd1;
                            coarse    <= 1'b1;
                            lms_run   <= !cal_off;
                        end
                    end

                    // Pick the span trim from the first calibrated gain, one way only.
                    CALIBRATE: begin
                        centre_run <= !cal_off;
                        lms_run    <= !cal_off;
                        if (!crossing_idle) begin
                            windows <= '0;
                        end else if (window_tick && windows != '0 && gain_in_use >= gain_high && span_trim != 4'd15
                                     && !span_lowered) begin
                            // Step up as soon as the gain passes the limit, rather than after a whole round,
                            // because from trim 0 the walk can take 15 steps. The LMS restarts at the limit,
                            // so within a window it shows which side of it the next trim lies.
                            windows     <= '0;
                            span_trim   <= span_trim + 4'd1;
                            span_raised <= 1'b1;
                            gain_load   <= gain_high;
                            gain_tag    <= gain_tag + 3'd1;
                        end else if (windows == 6'(CALIBRATE_WINDOWS)) begin
                            windows <= '0;
                            if (gain_in_use >= gain_high && span_trim != 4'd15 && !span_lowered) begin
                                span_trim   <= span_trim + 4'd1;
                                span_raised <= 1'b1;
                                gain_tag    <= gain_tag + 3'd1;
                            end else if (gain_in_use < GAIN_LOW && span_trim != 4'd0 && !span_raised) begin
                                span_trim    <= span_trim - 4'd1;
                                span_lowered <= 1'b1;
                                gain_tag     <= gain_tag + 3'd1;
                            end else begin
                                calibrated <= 1'b1;
                                centre_run <= 1'b0;
                                coarse     <= 1'b0;
                                if (work_word != program_word) begin
                                    state     <= RATE;
                                    rate_step <= PRODUCT;
                                end else begin
                                    state <= RUN;
                                end
                            end
                        end
                    end

                    // A preset start waits here for its first lock, which a loss then ends. The centring
                    // waits for that lock too, and rests while a span step's phase step settles.
                    RUN: begin
                        lms_run    <= !cal_off;
                        centre_run <= !cal_off && lock_seen && walk_wait == '0;
                        if (internal_lock) lock_seen <= 1'b1;
                        if (load || work_word != program_word) begin
                            state     <= RATE;
                            rate_step <= PRODUCT;
                            locked    <= 1'b0;
                        end else if (lock_seen && !internal_lock) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                            locked       <= 1'b0;
                        end else if (!lock_seen && windows == 6'(LOCK_TIMEOUT)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end else begin
                            if (internal_lock && held_windows == 3'(LOCKED_WINDOWS)) locked <= 1'b1;

                            // Step the span one trim when the gain leaves its band, the gain rescaled
                            // by shift and add over 15 cycles. A step that would put the rescaled gain
                            // past the other limit is not taken, so the walk cannot swing.
                            case (walk_step)
                                WATCH: begin
                                    if (window_tick && walk_wait != '0) begin
                                        walk_wait <= walk_wait - 3'd1;
                                    end else if (window_tick && lock_seen && !cal_off && crossing_idle
                                                 && (walk_high || walk_low)) begin
                                        walk_up      <= walk_high;
                                        accumulator  <= '0;
                                        multiplicand <= 38'(gain_in_use);
                                        multiplier   <= 20'(span_ratio(span_trim, walk_high));
                                        iteration    <= '0;
                                        walk_step    <= RESCALE;
                                    end
                                end
                                RESCALE: begin
                                    iteration <= iteration + 6'd1;
                                    if (iteration != 6'd15) begin
                                        if (multiplier[0]) accumulator <= accumulator + multiplicand;
                                        multiplicand <= multiplicand << 1;
                                        multiplier   <= multiplier >> 1;
                                    end else begin
                                        walk_step <= STEP;
                                    end
                                end
                                default: begin
                                    walk_step <= WATCH;
                                    if (walk_up ? walk_gain >= GAIN_WALK_LOW : walk_gain < gain_high) begin
                                        span_trim <= walk_up ? span_trim + 4'd1 : span_trim - 4'd1;
                                        gain_load <= walk_gain;
                                        gain_tag  <= gain_tag + 3'd1;
                                        coarse    <= 1'b0;
                                        walk_wait <= 3'(WALK_HOLD_WINDOWS);
                                    end
                                end
                            endcase
                        end
                    end

                    // Rescale the gain by the period ratio, then slew in the band or search again.
                    // The word is taken once here and used through send, so a LOAD during the
                    // arithmetic leaves a mismatch that the next check of the word sees.
                    RATE: begin
                        locked     <= 1'b0;
                        centre_run <= 1'b0;
                        case (rate_step)
                            PRODUCT: begin
                                rate_word    <= program_word;
                                accumulator  <= '0;
                                multiplicand <= 38'(gain_in_use);
                                multiplier   <= work_word;
                                product      <= SCALE;
                                iteration    <= '0;
                                rate_step    <= MULTIPLY;
                            end

                            // Multiply by shift and add, for the scaled gain and the bracket edges.
                            MULTIPLY: begin
                                iteration <= iteration + 6'd1;
                                if (iteration != 6'd20) begin
                                    if (multiplier[0]) accumulator <= accumulator + multiplicand;
                                    multiplicand <= multiplicand << 1;
                                    multiplier   <= multiplier >> 1;
                                end else begin
                                    iteration <= '0;
                                    case (product)
                                        SCALE: begin
                                            remainder <= '0;
                                            rate_step <= DIVIDE;
                                        end
                                        LOW_EDGE: begin
                                            low_edge     <= accumulator;
                                            accumulator  <= '0;
                                            multiplicand <= 38'(bracket_high);
                                            multiplier   <= search_word;
                                            product      <= HIGH_EDGE;
                                        end
                                        default: begin
                                            high_edge <= accumulator;
                                            rate_step <= COMPARE;
                                        end
                                    endcase
                                end
                            end

                            // Divide by the new word one bit a cycle, the quotient shifting in behind.
                            DIVIDE: begin
                                iteration <= iteration + 6'd1;
                                if (remainder_next >= {1'b0, rate_word}) begin
                                    remainder   <= remainder_next - {1'b0, rate_word};
                                    accumulator <= {accumulator[36:0], 1'b1};
                                end else begin
                                    remainder   <= remainder_next;
                                    accumulator <= {accumulator[36:0], 1'b0};
                                end
                                if (iteration == 6'd38) begin
                                    gain_scaled  <= (accumulator > 38'(GAIN_MAX)) ? GAIN_MAX : accumulator[16:0];
                                    accumulator  <= '0;
                                    multiplicand <= 38'(bracket_low);
                                    multiplier   <= search_word;
                                    product      <= LOW_EDGE;
                                    iteration    <= '0;
                                    rate_step    <= MULTIPLY;
                                end
                            end

                            // The 2 % test, 50 |P - W| <= W, is taken as 50 P <= 51 W above the old word
                            // and 49 W <= 50 P below it, with the products registered a cycle ahead.
                            COMPARE: begin
                                word_above     <= rate_word > work_word;
                                program_scaled <= 26'(rate_word) * 26'd50;
                                work_high      <= 26'(work_word) * 26'd51;
                                work_low       <= 26'(work_word) * 26'd49;
                                rate_step      <= DECIDE;
                            end
                            DECIDE: begin
                                slew <= bracket_valid
                                        && (word_above ? program_scaled <= work_high : work_low <= program_scaled)
                                        && (low_edge <= target_edge) && (target_edge <= high_edge);
                                rate_step <= SEND;
                            end
                            SEND: begin
                                work_n    <= rate_word[19:16];
                                work_f    <= rate_word[15:0];
                                gain_load <= gain_scaled;
                                gain_tag  <= gain_tag + 3'd1;
                                coarse    <= 1'b0;
                                rate_step <= WAIT_SENT;
                            end
                            default: begin
                                if (crossing_idle) begin
                                    windows <= '0;
                                    if (slew) begin
                                        state        <= SLEW;
                                        lock_restart <= 1'b1;
                                    end else begin
                                        state        <= SEARCH;
                                        search_start <= 1'b1;
                                    end
                                end
                            end
                        endcase
                    end

                    SLEW: begin
                        centre_run <= 1'b0;
                        if (internal_lock) begin
                            state   <= RUN;
                            windows <= '0;
                        end else if (windows == 6'(SLEW_TIMEOUT)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
