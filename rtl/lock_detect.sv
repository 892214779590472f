// Lock detection and fb watchdog

module lock_detect #(
    parameter int WINDOW = 256,
    parameter int LOCK_WINDOWS = 4,
    parameter int STALL = 16
) (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        fb,
    input  logic        rst_fb_n,
    input  logic        restart,
    output logic [11:0] fb_count,
    output logic        locked,
    output logic        window_tick,
    output logic        stalled
);

    logic [11:0] fb_binary;
    logic [11:0] fb_gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] ref_count;
    logic [11:0] anchor;
    logic [12:0] lock_value;
    logic        seen_low;
    logic        seen_high;
    logic [7:0]  window;
    logic [7:0]  tick_count;
    logic [2:0]  good_windows;
    logic [4:0]  stall_count;

    logic [11:0] fb_binary_next;
    logic [11:0] sync_binary;
    logic [11:0] difference;
    logic [11:0] drift;
    logic [12:0] slip;
    logic        drift_out;
    logic        slip_out;

    // count fb edges in Gray code
    assign fb_binary_next = fb_binary + 12'd1;

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // read the Gray count through two flops
    for (genvar i = 0; i < 12; i++) begin : gray_to_binary
        assign sync_binary[i] = ^(gray_sync >> i);
    end

    // The running difference reads one count either way from sampling alone, because
    // in lock the fb and ref edges coincide. The value held at lock is therefore the
    // middle of the values seen, in half counts, so a slip is measured from the centre.
    assign drift = difference - anchor;
    assign slip = {difference, 1'b0} - lock_value;
    assign drift_out = (drift != 12'd0) && (drift != 12'd1) && (drift != 12'hFFF);
    assign slip_out = (slip > 13'd4) && (slip < 13'h1FFC);

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta    <= '0;
            gray_sync    <= '0;
            fb_count     <= '0;
            ref_count    <= '0;
            difference   <= '0;
            anchor       <= '0;
            lock_value   <= '0;
            window       <= '0;
            tick_count   <= '0;
            good_windows <= '0;
            seen_low     <= 1'b0;
            seen_high    <= 1'b0;
            locked       <= 1'b0;
            window_tick  <= 1'b0;
            stall_count  <= '0;
            stalled      <= 1'b0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
            fb_count  <= sync_binary;
            ref_count <= ref_count + 12'd1;
            difference <= fb_count - ref_count;

            // tick every window
            tick_count  <= tick_count + 8'd1;
            window_tick <= (tick_count == 8'(WINDOW - 1));

            // watch for a stopped fb count
            if (sync_binary != fb_count) begin
                stall_count <= '0;
                stalled     <= 1'b0;
            end else if (stall_count == 5'(STALL - 1)) begin
                stalled <= 1'b1;
            end else begin
                stall_count <= stall_count + 5'd1;
            end

            // declare lock after four windows near one value, drop it more than two counts away
            if (restart || (locked && slip_out) || (!locked && drift_out)) begin
                locked       <= 1'b0;
                anchor       <= difference;
                window       <= '0;
                good_windows <= '0;
                seen_low     <= 1'b0;
                seen_high    <= 1'b0;
            end else if (!locked) begin
                window <= window + 8'd1;
                if (drift == 12'hFFF) seen_low <= 1'b1;
                if (drift == 12'd1) seen_high <= 1'b1;
                if (window == 8'(WINDOW - 1)) begin
                    good_windows <= good_windows + 3'd1;
                    if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                        locked     <= 1'b1;
                        lock_value <= {anchor, 1'b0} + 13'(seen_high) - 13'(seen_low);
                    end
                end
            end
        end
    end

endmodule
