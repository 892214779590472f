// Register port and clock-domain crossings

module regs (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        fb,
    input  logic        rst_fb_n,

    // register port
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // control for the sequencer
    output logic        start,
    output logic        preset,
    output logic        cal_off,
    output logic        load,
    output logic [3:0]  program_n,
    output logic [15:0] program_f,
    output logic [3:0]  preset_band,
    output logic [16:0] preset_gain,
    output logic [5:0]  preset_trim,
    output logic [3:0]  preset_span,

    // status from the ref domain
    input  logic [3:0]  band,
    input  logic [3:0]  span_trim,
    input  logic        locked,
    input  logic        internal_lock,
    input  logic        watchdog_event,
    input  logic        search_failed_event,
    input  logic [3:0]  state,

    // settings sent to the fb domain
    input  logic [3:0]  work_n,
    input  logic [15:0] work_f,
    input  logic [16:0] gain_load,
    input  logic [2:0]  gain_tag,
    input  logic        coarse,
    input  logic [5:0]  trim_load,
    input  logic [2:0]  trim_tag,
    input  logic        lms_run,
    input  logic        centre_run,
    output logic        crossing_idle,

    // shadow register in the fb domain
    output logic [3:0]  fb_n,
    output logic [15:0] fb_f,
    output logic [16:0] fb_gain_load,
    output logic [2:0]  fb_gain_tag,
    output logic        fb_coarse,
    output logic [5:0]  fb_trim_load,
    output logic [2:0]  fb_trim_tag,
    output logic        fb_lms_run,
    output logic        fb_centre_run,
    output logic [3:0]  fb_mu_fine,
    output logic [3:0]  fb_mu_coarse,
    output logic [3:0]  fb_span,

    // fb-domain state read back in the ref domain
    input  logic [16:0] fb_gain,
    input  logic [5:0]  fb_trim,
    input  logic        fb_cal_fail,
    input  logic        fb_settled,
    output logic [16:0] gain_in_use,
    output logic [5:0]  trim_in_use,
    output logic        cal_fail,
    output logic        settled
);

    localparam int SHADOW_BITS = 64;
    localparam int SNAPSHOT_BITS = 45;
    localparam logic [SHADOW_BITS-1:0] SHADOW_RESET = {4'd10, 16'd0, 17'd65536, 3'd0, 1'b0, 6'd32, 3'd0, 1'b0, 1'b0, 4'd10, 4'd5, 4'd0};
    localparam logic [SNAPSHOT_BITS-1:0] SNAPSHOT_RESET = {17'd65536, 6'd32, 1'b0, 1'b0, 4'd10, 16'd0};

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] N = 4'd1;
    localparam logic [3:0] F = 4'd2;
    localparam logic [3:0] BAND = 4'd3;
    localparam logic [3:0] GAIN = 4'd4;
    localparam logic [3:0] MU = 4'd5;
    localparam logic [3:0] BBPD_TRIM = 4'd6;
    localparam logic [3:0] SPAN_TRIM = 4'd7;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [3:0] ACTIVE_N = 4'd9;
    localparam logic [3:0] ACTIVE_F = 4'd10;

    logic [3:0]  staged_n;
    logic [15:0] staged_f;
    logic [3:0]  mu_fine;
    logic [3:0]  mu_coarse;
    logic        write_error;
    logic        watchdog;
    logic        search_failed;

    logic [SHADOW_BITS-1:0] desired;
    logic [SHADOW_BITS-1:0] staged;
    logic [SHADOW_BITS-1:0] shadow;
    logic        request;
    logic        acknowledge;
    logic        acknowledge_meta;
    logic        acknowledge_sync;
    logic        request_meta;
    logic        request_sync;

    logic [SNAPSHOT_BITS-1:0] snapshot;
    logic [SNAPSHOT_BITS-1:0] snapshot_ref;
    logic        snapshot_request;
    logic        snapshot_request_meta;
    logic        snapshot_request_sync;
    logic        snapshot_taken;
    logic        snapshot_taken_meta;
    logic        snapshot_taken_sync;
    logic [3:0]  active_n;
    logic [15:0] active_f;

    logic        load_refused;
    logic [15:0] gain_read;
    logic        pair_legal;

    // refuse a load above 12.0
    assign load_refused = (staged_n == 4'd12) && (staged_f != 16'd0);

    // take writes
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            start         <= 1'b0;
            preset        <= 1'b0;
            cal_off       <= 1'b0;
            load          <= 1'b0;
            staged_n      <= 4'd10;
            staged_f      <= 16'd0;
            program_n     <= 4'd10;
            program_f     <= 16'd0;
            preset_band   <= 4'd8;
            preset_gain   <= 17'd65536;
            mu_fine       <= 4'd10;
            mu_coarse     <= 4'd5;
            preset_trim   <= 6'd32;
            preset_span   <= 4'd0;
            write_error   <= 1'b0;
            watchdog      <= 1'b0;
            search_failed <= 1'b0;
        end else begin
            load <= 1'b0;
            if (watchdog_event) watchdog <= 1'b1;
            if (search_failed_event) search_failed <= 1'b1;

            if (we) begin
                case (addr)
                    CONTROL: begin
                        if (wdata[0] && load_refused) begin
                            write_error <= 1'b1;
                        end else begin
                            start   <= wdata[1];
                            preset  <= wdata[2];
                            cal_off <= wdata[3];
                            if (wdata[0]) begin
                                load      <= 1'b1;
                                program_n <= staged_n;
                                program_f <= staged_f;
                            end
                        end
                    end
                    N: begin
                        if (wdata < 16'd8 || wdata > 16'd12) write_error <= 1'b1;
                        else staged_n <= wdata[3:0];
                    end
                    F:         staged_f <= wdata;
                    BAND:      preset_band <= wdata[3:0];
                    GAIN:      preset_gain <= {wdata, 1'b0};
                    MU: begin
                        mu_fine   <= wdata[3:0];
                        mu_coarse <= wdata[7:4];
                    end
                    BBPD_TRIM: preset_trim <= wdata[5:0];
                    SPAN_TRIM: preset_span <= wdata[3:0];
                    STATUS: begin
                        if (wdata[2]) write_error <= 1'b0;
                        if (wdata[3]) watchdog <= 1'b0;
                        if (wdata[5]) search_failed <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // read the addressed register
    assign gain_read = gain_in_use[16:1];

    always_comb begin
        case (addr)
            CONTROL:   rdata = {12'd0, cal_off, preset, start, 1'b0};
            N:         rdata = {12'd0, staged_n};
            F:         rdata = staged_f;
            BAND:      rdata = {12'd0, band};
            GAIN:      rdata = gain_read;
            MU:        rdata = {8'd0, mu_coarse, mu_fine};
            BBPD_TRIM: rdata = {10'd0, trim_in_use};
            SPAN_TRIM: rdata = {12'd0, span_trim};
            STATUS:    rdata = {4'd0, state, 2'd0, search_failed, internal_lock, watchdog, write_error, cal_fail, locked};
            ACTIVE_N:  rdata = {12'd0, active_n};
            ACTIVE_F:  rdata = active_f;
            default:   rdata = 16'd0;
        endcase
    end

    // Send the settings as one word: a toggle request crosses through two fb flops,
    // and the staged word holds still until the fb domain acknowledges it.
    assign desired = {work_n, work_f, gain_load, gain_tag, coarse, trim_load, trim_tag, lms_run, centre_run,
                      mu_fine, mu_coarse, span_trim};
    assign crossing_idle = (request == acknowledge_sync) && (staged == desired);

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            staged           <= SHADOW_RESET;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
        end else begin
            acknowledge_meta <= acknowledge;
            acknowledge_sync <= acknowledge_meta;
            if (request == acknowledge_sync && staged != desired) begin
                staged  <= desired;
                request <= !request;
            end
        end
    end

    // load the shadow register, and keep the old pair if the new one is illegal
    assign pair_legal = (staged[63:60] >= 4'd8) && (staged[63:60] <= 4'd12)
                     && !(staged[63:60] == 4'd12 && staged[59:44] != 16'd0);

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            shadow       <= SHADOW_RESET;
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            acknowledge  <= 1'b0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != acknowledge) begin
                acknowledge <= request_sync;
                shadow      <= pair_legal ? staged : {shadow[63:44], staged[43:0]};
            end
        end
    end

    assign {fb_n, fb_f, fb_gain_load, fb_gain_tag, fb_coarse, fb_trim_load, fb_trim_tag, fb_lms_run, fb_centre_run,
            fb_mu_fine, fb_mu_coarse, fb_span} = shadow;

    // Read the fb-domain state back the same way: the fb side takes a new snapshot
    // only once the ref side has taken the last one.
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            snapshot            <= SNAPSHOT_RESET;
            snapshot_request    <= 1'b0;
            snapshot_taken_meta <= 1'b0;
            snapshot_taken_sync <= 1'b0;
        end else begin
            snapshot_taken_meta <= snapshot_taken;
            snapshot_taken_sync <= snapshot_taken_meta;
            if (snapshot_request == snapshot_taken_sync) begin
                snapshot         <= {fb_gain, fb_trim, fb_cal_fail, fb_settled, fb_n, fb_f};
                snapshot_request <= !snapshot_request;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            snapshot_ref          <= SNAPSHOT_RESET;
            snapshot_request_meta <= 1'b0;
            snapshot_request_sync <= 1'b0;
            snapshot_taken        <= 1'b0;
        end else begin
            snapshot_request_meta <= snapshot_request;
            snapshot_request_sync <= snapshot_request_meta;
            if (snapshot_request_sync != snapshot_taken) begin
                snapshot_ref   <= snapshot;
                snapshot_taken <= snapshot_request_sync;
            end
        end
    end

    assign {gain_in_use, trim_in_use, cal_fail, settled, active_n, active_f} = snapshot_ref;

endmodule
