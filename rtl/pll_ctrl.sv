// PLL control logic

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        sign,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [3:0]  band,
    output logic        hold,
    output logic        hsel,
    output logic [2:0]  p,
    output logic [6:0]  code,
    output logic [3:0]  span_trim,
    output logic [5:0]  bbpd_trim,
    output logic        locked,
    output logic        cal_fail
);

    logic        rst_ref_meta;
    logic        rst_ref_n;
    logic        rst_fb_meta;
    logic        rst_fb_n;

    logic        start;
    logic        preset;
    logic        cal_off;
    logic        load;
    logic [3:0]  program_n;
    logic [15:0] program_f;
    logic [3:0]  preset_band;
    logic [16:0] preset_gain;
    logic [5:0]  preset_trim;
    logic [3:0]  preset_span;

    logic [3:0]  work_n;
    logic [15:0] work_f;
    logic [16:0] gain_load;
    logic [2:0]  gain_tag;
    logic        coarse;
    logic [5:0]  trim_load;
    logic [2:0]  trim_tag;
    logic        lms_run;
    logic        centre_run;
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
    logic [3:0]  span_delay [5];

    logic [16:0] gain;
    logic        fb_cal_fail;
    logic        settled;
    logic        settled_ref;
    logic [16:0] gain_in_use;
    logic [5:0]  trim_in_use;
    logic [6:0]  code_next;
    logic        sign_q;
    logic [15:0] residue_q;
    logic        valid;

    logic [11:0] fb_count;
    logic        internal_lock;
    logic        window_tick;
    logic        stalled;
    logic        lock_restart;

    logic        search_start;
    logic        search_preset;
    logic        search_busy;
    logic        search_done;
    logic        search_failed;
    logic [11:0] count_low;
    logic [11:0] count_high;

    logic        code_zero;
    logic        run_locked;
    logic [3:0]  state;
    logic        watchdog_event;
    logic [3:0]  span_held;

    // release the reset in each domain on its own clock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_ref_meta <= 1'b0;
            rst_ref_n    <= 1'b0;
        end else begin
            rst_ref_meta <= 1'b1;
            rst_ref_n    <= rst_ref_meta;
        end
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            rst_fb_meta <= 1'b0;
            rst_fb_n    <= 1'b0;
        end else begin
            rst_fb_meta <= 1'b1;
            rst_fb_n    <= rst_fb_meta;
        end
    end

    regs registers (
        .ref_clk, .rst_ref_n, .fb, .rst_fb_n,
        .addr, .wdata, .we, .rdata,
        .start, .preset, .cal_off, .load, .program_n, .program_f,
        .preset_band, .preset_gain, .preset_trim, .preset_span,
        .band, .span_trim(span_held), .locked, .internal_lock,
        .watchdog_event, .search_failed_event(search_done && search_failed), .state,
        .work_n, .work_f, .gain_load, .gain_tag, .coarse, .trim_load, .trim_tag, .lms_run, .centre_run,
        .crossing_idle,
        .fb_n, .fb_f, .fb_gain_load, .fb_gain_tag, .fb_coarse, .fb_trim_load, .fb_trim_tag,
        .fb_lms_run, .fb_centre_run, .fb_mu_fine, .fb_mu_coarse, .fb_span,
        .fb_gain(gain), .fb_trim(bbpd_trim), .fb_cal_fail, .fb_settled(settled),
        .gain_in_use, .trim_in_use, .cal_fail, .settled(settled_ref)
    );

    sequencer control (
        .ref_clk, .rst_n(rst_ref_n),
        .start, .preset, .cal_off, .load, .program_n, .program_f,
        .preset_gain, .preset_trim, .preset_span,
        .internal_lock, .window_tick, .stalled,
        .search_done, .count_low, .count_high,
        .gain_in_use, .crossing_idle,
        .search_start, .search_preset, .lock_restart,
        .hold, .code_zero, .locked(run_locked), .span_trim(span_held), .state, .watchdog_event,
        .work_n, .work_f, .gain_load, .gain_tag, .coarse, .trim_load, .trim_tag, .lms_run, .centre_run
    );

    // Delay the span trim by the five fb edges that its gain takes from the shadow register to the
    // code, so a trim step in run meets the first code of the rescaled gain. The DTC's legs take the
    // trim as it arrives, one edge before its code register takes that code.
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            for (int stage = 0; stage < 5; stage++) span_delay[stage] <= '0;
        end else begin
            span_delay[0] <= fb_span;
            for (int stage = 1; stage < 5; stage++) span_delay[stage] <= span_delay[stage - 1];
        end
    end

    // Run the DTC at its shortest span while the bands are counted. The fastest trial bands give
    // divider pulses shorter than the code-0 delay at the slower trims, and a missed edge reads as a
    // short count.
    assign span_trim = search_busy ? 4'd0 : span_delay[4];

    band_search search (
        .ref_clk, .rst_n(rst_ref_n),
        .start(search_start), .preset(search_preset), .preset_band,
        .fb_count,
        .busy(search_busy), .done(search_done), .failed(search_failed),
        .band, .hsel, .count_low, .count_high
    );

    lock_detect lock (
        .ref_clk, .rst_ref_n, .fb, .rst_fb_n,
        .restart(lock_restart),
        .fb_count, .locked(internal_lock), .window_tick, .stalled
    );

    fracn accumulator (
        .fb, .rst_n(rst_fb_n),
        .n(fb_n), .f(fb_f), .gain, .sign,
        .p, .code(code_next), .sign_q, .residue_q, .valid
    );

    lms calibration (
        .fb, .rst_n(rst_fb_n),
        .sign_q, .residue_q, .valid,
        .f(fb_f), .mu_fine(fb_mu_fine), .mu_coarse(fb_mu_coarse),
        .run(fb_lms_run), .centre(fb_centre_run),
        .gain_load(fb_gain_load), .gain_tag(fb_gain_tag), .coarse(fb_coarse),
        .trim_load(fb_trim_load), .trim_tag(fb_trim_tag),
        .gain, .trim(bbpd_trim), .cal_fail(fb_cal_fail), .settled
    );

    // drop lock in the cycle that a new pair is loaded
    assign locked = run_locked && !load;

    // The zero comes straight from the ref domain, because a stopped fb could never
    // clock it through. The DTC register may take one mixed code at that moment.
    assign code = code_zero ? 7'd0 : code_next;

endmodule
