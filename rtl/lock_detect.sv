// Lock detector on clk_ref. Lock is two windows of 32 reference cycles in a row in which the
// early decision changed and the fine code stayed within 4 LSB of its value at the window's
// start. In TRACK the lock is lost on a clk_fb count more than 2 away from 128 over 128 cycles
// or on 256 cycles without a change of decision. A fine code held at a rail for 16 cycles is
// reported separately, because the sequencer treats the end bands' outward rails as a failure.

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       tracking,
    input  logic [6:0] fine_code,
    input  logic [2:0] changes,
    input  logic [9:0] fb_count,
    output logic       lock,
    output logic       rail,
    output logic       lost
);

    localparam logic [9:0] TARGET      = 10'd128;
    localparam logic [9:0] COUNT_SLACK = 10'd2;

    // Healthy tracking at the tracking gear holds one decision for up to 73 cycles at tt and
    // N = 12 (the model's noise run), so 64 cycles would call false losses of lock.
    localparam logic [8:0] QUIET_LIMIT = 9'd256;

    // decision changes, counted in clk_sd
    logic [2:0] last_changes;
    logic       changed;

    assign changed = changes != last_changes;

    // lock windows
    logic [4:0] window_cycle;
    logic [6:0] window_code;
    logic       window_changed;
    logic       window_near;
    logic [1:0] good_windows;
    logic [6:0] drift;
    logic       near;
    logic       window_good;

    assign drift       = fine_code > window_code ? fine_code - window_code : window_code - fine_code;
    assign near        = drift <= 7'd4;
    assign window_good = (window_changed || changed) && window_near && near;

    // rail and loss of lock
    logic [4:0] rail_cycles;
    logic       at_rail;
    logic [6:0] count_cycle;
    logic [9:0] count_start;
    logic [9:0] counted;
    logic       count_error;
    logic [8:0] quiet_cycles;

    assign at_rail     = fine_code == 7'd0 || fine_code == 7'd127;
    assign counted     = fb_count - count_start;
    assign count_error = counted > TARGET + COUNT_SLACK || counted < TARGET - COUNT_SLACK;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_changes   <= '0;
            window_cycle   <= '0;
            window_code    <= '0;
            window_changed <= 1'b0;
            window_near    <= 1'b0;
            good_windows   <= '0;
            lock           <= 1'b0;
            rail_cycles    <= '0;
            rail           <= 1'b0;
            count_cycle    <= '0;
            count_start    <= '0;
            quiet_cycles   <= '0;
            lost           <= 1'b0;
        end else begin
            last_changes <= changes;

            // windows of 32 cycles
            if (!run) begin
                window_cycle   <= '0;
                window_code    <= fine_code;
                window_changed <= 1'b0;
                window_near    <= 1'b1;
                good_windows   <= '0;
                lock           <= 1'b0;
            end else if (window_cycle == 5'd31) begin
                window_cycle   <= '0;
                window_code    <= fine_code;
                window_changed <= 1'b0;
                window_near    <= 1'b1;
                if (!window_good)              good_windows <= '0;
                else if (good_windows != 2'd2) good_windows <= good_windows + 2'd1;
                if (window_good && good_windows != 2'd0) lock <= 1'b1;
            end else begin
                window_cycle <= window_cycle + 5'd1;
                if (changed) window_changed <= 1'b1;
                if (!near)   window_near    <= 1'b0;
            end

            // fine at a rail
            if (!run || !at_rail)          rail_cycles <= '0;
            else if (rail_cycles != 5'd16) rail_cycles <= rail_cycles + 5'd1;
            rail <= run && at_rail && rail_cycles == 5'd16;

            // clk_fb count over 128 cycles
            if (!tracking || count_cycle == 7'd127) begin
                count_cycle <= '0;
                count_start <= fb_count;
            end else begin
                count_cycle <= count_cycle + 7'd1;
            end

            // equal decisions
            if (!tracking || changed)             quiet_cycles <= '0;
            else if (quiet_cycles != QUIET_LIMIT) quiet_cycles <= quiet_cycles + 9'd1;

            lost <= tracking && ((count_cycle == 7'd127 && count_error) || quiet_cycles == QUIET_LIMIT);
        end

endmodule
