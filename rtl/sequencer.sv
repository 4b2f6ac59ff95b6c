// Sequencer on clk_ref. A cold start drops iref_en so that the reference reruns its fast start,
// waits for that to end, waits until two successive counts of clk_sd over 8 reference cycles
// differ by at most one, searches the band and acquires from mid-code at gear 1. Standby freezes
// the accumulator before it stops the PFD and the counter, and turns the header off and holds
// the dividers last. Wake turns the header on, releases its bias two cycles later, repeats the
// start test with the counter held, then acquires from the held codes at gear 1/4, or searches
// again when the summed count is further from 4N than the fine code left can correct.

module sequencer #(
    parameter int FINE_PER_BAND_STEP = 53,   // the fine range covers about 2.4 band steps
    parameter int IREF_OFF_CYCLES    = 8,    // 32 ns with iref_en low, at least the 30 ns it needs
    parameter int START_WAIT_CYCLES  = 500   // 2 us: both phases of the fast start take up to 1.55 us (ff_cold)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       standby,
    input  logic       band_override,
    input  logic       div_write,
    input  logic [3:0] band_register,
    input  logic [2:0] div_n,
    input  logic [7:0] sd_count,
    input  logic [6:0] fine_code,
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [3:0] search_band,
    input  logic [7:0] search_step,
    input  logic       lock,
    input  logic       rail,
    input  logic       lost,
    output logic       detect_run,
    output logic       tracking,
    output logic [2:0] state,
    output logic       locked,
    output logic       fail,
    output logic [3:0] band,
    output logic       pfd_en,
    output logic       iref_en,
    output logic       hdr_off,
    output logic       hdr_hold,
    output logic       div_rst_n,
    output logic       cnt_rst_n,
    output logic       integral_rst_n,
    output logic       freeze,
    output logic       relock,
    output logic       clock_enable,
    output logic       asleep
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] START   = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] STANDBY = 3'd5;
    localparam logic [2:0] WAKE    = 3'd6;
    localparam logic [2:0] FAIL    = 3'd7;

    localparam int         SCALE      = 32 * FINE_PER_BAND_STEP;
    localparam logic [4:0] START_LIMIT = 5'd31;

    logic [2:0] next_state;
    logic [3:0] timer;
    logic       entering;

    assign entering = next_state != state || start;

    // fast start of the reference, then its settling, before the start test
    localparam int START_CYCLES = IREF_OFF_CYCLES + START_WAIT_CYCLES;
    localparam int START_WIDTH  = $clog2(START_CYCLES + 1);

    logic [START_WIDTH-1:0] start_cycles;
    logic                   start_settling;

    assign start_settling = state == START && start_cycles != START_WIDTH'(START_CYCLES);

    // ring start test, counts of clk_sd over 8 reference cycles
    logic [2:0] window_cycle;
    logic [7:0] window_start;
    logic [7:0] last_count;
    logic       have_count;
    logic [4:0] windows;
    logic [7:0] count;
    logic [7:0] count_change;
    logic       window_end;
    logic       started;
    logic       start_timeout;

    assign count         = sd_count - window_start;
    assign count_change  = count > last_count ? count - last_count : last_count - count;
    assign window_end    = window_cycle == 3'd7;
    assign started       = window_end && have_count && count != 8'd0 && last_count != 8'd0
                           && count_change <= 8'd1;
    assign start_timeout = window_end && windows == START_LIMIT;

    // wake error against the fine code left
    // A band step of s clk_fb counts over 128 reference cycles is s N / 32 clk_sd counts over
    // 16, so both sides are compared scaled by 32 FINE_PER_BAND_STEP.
    logic [8:0]         sum;
    logic [6:0]         ratio;
    logic signed [10:0] error;
    logic [9:0]         error_size;
    logic [6:0]         room;
    logic [21:0]        error_scaled;
    logic [21:0]        room_scaled;
    logic               beyond_fine;

    assign sum          = {1'b0, count} + {1'b0, last_count};
    assign ratio        = 7'd12 + {3'd0, div_n, 1'b0};
    assign error        = $signed({2'b00, sum}) - $signed({2'b00, ratio, 2'b00});
    assign error_size   = error < 0 ? 10'(-error) : 10'(error);
    assign room         = error > 0 ? 7'd127 - fine_code : fine_code;
    assign error_scaled = 22'(error_size) * 22'(SCALE);
    assign room_scaled  = 22'(room) * 22'(search_step) * 22'(ratio) + 22'(SCALE);
    assign beyond_fine  = error_scaled > room_scaled;

    // rails and loss of lock
    // A new search is allowed once the last one has led to a lock. Before that a rail means the
    // band curve has a gap at the target, and searching again would find the same band.
    logic outward_rail;
    logic unlocked;

    assign outward_rail = (band == 4'd15 && fine_code == 7'd127) || (band == 4'd0 && fine_code == 7'd0);

    // next state
    always_comb begin
        next_state = state;
        case (state)
            OFF: ;
            START:
                if (started || start_timeout) next_state = SEARCH;
            SEARCH:
                if (band_override)    next_state = ACQUIRE;
                else if (search_done) next_state = search_fail ? FAIL : ACQUIRE;
            ACQUIRE:
                if (rail)           next_state = outward_rail || band_override || unlocked ? FAIL : SEARCH;
                else if (div_write) next_state = SEARCH;
                else if (lock)      next_state = TRACK;
            TRACK:
                if (rail || lost)   next_state = outward_rail || (rail && band_override) ? FAIL : SEARCH;
                else if (div_write) next_state = SEARCH;
                else if (standby)   next_state = STANDBY;
            STANDBY:
                if (!standby) next_state = WAKE;
            WAKE:
                if (start_timeout || (started && beyond_fine)) next_state = SEARCH;
                else if (started)                              next_state = ACQUIRE;
            default: ;
        endcase
        if (start) next_state = START;
    end

    // state, timers and the start test
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            window_cycle <= '0;
            window_start <= '0;
            last_count   <= '0;
            start_cycles <= '0;
            unlocked     <= 1'b0;
            have_count   <= 1'b0;
            windows      <= '0;
            search_start <= 1'b0;
            band         <= 4'd8;
        end else begin
            state        <= next_state;
            // a DIV write restarts a search in progress
            search_start <= next_state == SEARCH && (state != SEARCH || div_write) && !band_override;

            if (entering)
                start_cycles <= '0;
            else if (start_settling)
                start_cycles <= start_cycles + 1'b1;

            if (next_state == SEARCH)     unlocked <= 1'b1;
            else if (next_state == TRACK) unlocked <= 1'b0;

            if (entering || start_settling) begin
                timer        <= '0;
                window_cycle <= '0;
                window_start <= sd_count;
                have_count   <= 1'b0;
                windows      <= '0;
            end else begin
                if (timer != 4'd15) timer <= timer + 4'd1;
                window_cycle <= window_cycle + 3'd1;
                if (window_end) begin
                    window_start <= sd_count;
                    last_count   <= count;
                    have_count   <= 1'b1;
                    if (windows != START_LIMIT) windows <= windows + 5'd1;
                end
            end

            if (state == SEARCH) band <= band_override ? band_register : search_band;
        end

    // Standby has settled once its timer has run out: every control holds its value and the
    // counts no longer move, so the clock can stop.
    assign asleep = state == STANDBY && timer == 4'd15;

    // controls
    // Each control is worked out in full before its flop, so an output never moves and moves
    // back within one clock edge in simulation.
    logic pfd_en_next;
    logic iref_en_next;
    logic hdr_off_next;
    logic hdr_off_last;
    logic div_rst_n_next;
    logic cnt_rst_n_next;
    logic integral_rst_n_next;
    logic freeze_next;
    logic relock_next;
    logic detect_run_next;
    logic tracking_next;
    logic locked_next;
    logic fail_next;
    logic clock_enable_next;
    logic hdr_hold_next;

    always_comb begin
        pfd_en_next         = 1'b0;
        iref_en_next        = 1'b1;
        hdr_off_next        = 1'b0;
        div_rst_n_next      = 1'b1;
        cnt_rst_n_next      = 1'b1;
        integral_rst_n_next = 1'b1;
        freeze_next         = 1'b0;
        detect_run_next     = 1'b0;
        tracking_next       = 1'b0;
        locked_next         = 1'b0;
        fail_next           = 1'b0;
        clock_enable_next   = 1'b1;

        case (next_state)
            OFF: begin
                iref_en_next        = 1'b0;
                hdr_off_next        = 1'b1;
                div_rst_n_next      = 1'b0;
                cnt_rst_n_next      = 1'b0;
                integral_rst_n_next = 1'b0;
            end
            // Every entry drops iref_en, from STANDBY and FAIL too, so the reference sees a
            // rising edge and reruns its fast start.
            START: begin
                iref_en_next        = !entering && start_cycles >= START_WIDTH'(IREF_OFF_CYCLES - 1);
                cnt_rst_n_next      = 1'b0;
                integral_rst_n_next = 1'b0;
            end
            SEARCH:
                integral_rst_n_next = 1'b0;
            ACQUIRE: begin
                pfd_en_next     = 1'b1;
                detect_run_next = 1'b1;
            end
            TRACK: begin
                pfd_en_next     = 1'b1;
                detect_run_next = 1'b1;
                tracking_next   = 1'b1;
                locked_next     = 1'b1;
            end
            // The accumulator is frozen two reference cycles before the PFD and the counter
            // stop, so no decision taken while they stop reaches it, and the header goes off
            // last, with the dividers held in reset from then on.
            STANDBY: begin
                freeze_next       = 1'b1;
                pfd_en_next       = state == TRACK || timer < 4'd1;
                cnt_rst_n_next    = state == TRACK || timer < 4'd1;
                hdr_off_next      = state != TRACK && timer >= 4'd3;
                div_rst_n_next    = !hdr_off_next;
                clock_enable_next = 1'b0;
            end
            WAKE: begin
                freeze_next    = 1'b1;
                cnt_rst_n_next = 1'b0;
            end
            // FAIL keeps the codes it failed with for the CODES register
            default: begin
                integral_rst_n_next = integral_rst_n;
                freeze_next         = 1'b1;
                fail_next           = 1'b1;
            end
        endcase

        // header bias held on the reference's diode while the header is off, and for two
        // cycles after it turns on, so the header gate's charge lands on the diode
        hdr_hold_next = hdr_off_next || hdr_off || hdr_off_last;

        // gear 1/4 and fast gear steps from standby until the next search
        relock_next = relock;
        if (next_state == STANDBY)                            relock_next = 1'b1;
        else if (next_state == SEARCH || next_state == START) relock_next = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pfd_en         <= 1'b0;
            iref_en        <= 1'b0;
            hdr_off        <= 1'b1;
            hdr_off_last   <= 1'b1;
            hdr_hold       <= 1'b1;
            div_rst_n      <= 1'b0;
            cnt_rst_n      <= 1'b0;
            integral_rst_n <= 1'b0;
            freeze         <= 1'b0;
            relock         <= 1'b0;
            detect_run     <= 1'b0;
            tracking       <= 1'b0;
            locked         <= 1'b0;
            fail           <= 1'b0;
            clock_enable   <= 1'b1;
        end else begin
            pfd_en         <= pfd_en_next;
            iref_en        <= iref_en_next;
            hdr_off        <= hdr_off_next;
            hdr_off_last   <= hdr_off;
            hdr_hold       <= hdr_hold_next;
            div_rst_n      <= div_rst_n_next;
            cnt_rst_n      <= cnt_rst_n_next;
            integral_rst_n <= integral_rst_n_next;
            freeze         <= freeze_next;
            relock         <= relock_next;
            detect_run     <= detect_run_next;
            tracking       <= tracking_next;
            locked         <= locked_next;
            fail           <= fail_next;
            clock_enable   <= clock_enable_next;
        end

endmodule
