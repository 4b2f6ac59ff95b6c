// Integral path of the loop. We capture the PFD's latched early decision on the falling edge of
// clk_fb, about 2 ns after the arbiter decided, and carry it into clk_sd with an update toggle.
// Each update adds or subtracts the gear's step (1 to 1/1024 LSB) in a saturating 7.10
// accumulator. The gear steps down after 8 changes of the decision, or after 2 on a relock, until
// it reaches the tracking gear, where 32 equal decisions in a row step it back up by one. A
// first-order sigma-delta with one dither bit turns the fraction into a fine code of 0 to 128 units.

module integral #(
    parameter logic [2:0] TRACK_GEAR = 3'd5
) (
    input  logic         clk_fb,
    input  logic         clk_sd,
    input  logic         rst_n,
    input  logic         early,
    input  logic         freeze,
    input  logic         relock,
    input  logic         relock_rule,
    input  logic [16:0]  preset,
    input  logic [2:0]   gear_start,
    output logic [127:0] fine,
    output logic [16:0]  acc,
    output logic [2:0]   gear,
    output logic         update,
    output logic         decision_change
);

    localparam logic [14:0] DITHER_SEED = 15'h2b4d;
    localparam logic [2:0]  RELOCK_GEAR = 3'd1;
    localparam logic [4:0]  RUN_LIMIT   = 5'd30;

    // reset synchronisers
    logic [1:0] fb_reset_sync;
    logic [1:0] sd_reset_sync;
    logic       fb_rst_n;
    /* verilator lint_off SYNCASYNCNET */
    logic       sd_rst_n;
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(negedge clk_fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= '0;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    always_ff @(posedge clk_sd or negedge rst_n)
        if (!rst_n) sd_reset_sync <= '0;
        else        sd_reset_sync <= {sd_reset_sync[0], 1'b1};

    assign fb_rst_n = fb_reset_sync[1];
    assign sd_rst_n = sd_reset_sync[1];

    // capture on clk_fb
    logic early_fb;
    logic toggle_fb;

    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            early_fb  <= 1'b0;
            toggle_fb <= 1'b0;
        end else begin
            early_fb  <= early;
            toggle_fb <= ~toggle_fb;
        end

    // crossing into clk_sd
    logic toggle_meta;
    logic toggle_sync;
    logic toggle_seen;
    logic early_sd;
    logic pending;

    // early_fb is read on the edge where toggle_sync moves, one clk_sd period after toggle_meta
    // saw the capture. Waiting for toggle_seen instead would read it up to three periods after
    // the capture, which at N = 12 is where the next capture lands. toggle_meta also drives the
    // enable of early_sd, and it has the same whole period to settle there as into toggle_sync.
    always_ff @(posedge clk_sd or negedge sd_rst_n)
        if (!sd_rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
            early_sd    <= 1'b0;
        end else begin
            toggle_meta <= toggle_fb;
            toggle_sync <= toggle_meta;
            toggle_seen <= toggle_sync;
            if (toggle_meta != toggle_sync) early_sd <= early_fb;
        end

    assign pending = toggle_sync ^ toggle_seen;
    assign update  = toggle_sync;

    // freeze and relock synchronisers
    logic [1:0] freeze_sync;
    logic [1:0] relock_sync;
    logic [1:0] rule_sync;
    logic       frozen;
    logic       relocking;
    logic       quick_steps;

    always_ff @(posedge clk_sd or negedge sd_rst_n)
        if (!sd_rst_n) begin
            freeze_sync <= '0;
            relock_sync <= '0;
            rule_sync   <= '0;
        end else begin
            freeze_sync <= {freeze_sync[0], freeze};
            relock_sync <= {relock_sync[0], relock};
            rule_sync   <= {rule_sync[0], relock_rule};
        end

    assign frozen      = freeze_sync[1];
    assign relocking   = relock_sync[1];
    assign quick_steps = relocking || rule_sync[1];

    // gear control
    logic [2:0] toggles;
    logic [2:0] toggle_limit;
    logic [4:0] equal_run;
    logic       last_early;
    logic       have_last;
    logic       changed;
    logic       tracking;
    logic       shift_gear;
    logic       raise_gear;
    logic       apply;
    logic       load_relock;

    assign apply        = pending && !frozen;
    assign load_relock  = frozen && relocking;
    assign changed      = have_last && (early_sd != last_early);
    assign tracking     = gear >= TRACK_GEAR;
    assign toggle_limit = quick_steps ? 3'd1 : 3'd7;
    assign shift_gear   = changed && (toggles == toggle_limit) && !tracking;
    assign raise_gear   = have_last && !changed && (equal_run == RUN_LIMIT) && tracking;

    assign decision_change = apply && changed;

    // A relock starts from the held code at RELOCK_GEAR, so the gear is loaded while frozen and
    // the first decision after the freeze does not count as a change. equal_run counts the
    // decisions after the first of a run, so the 32nd equal decision raises the gear.
    always_ff @(posedge clk_sd or negedge sd_rst_n)
        if (!sd_rst_n) begin
            toggles    <= '0;
            equal_run  <= '0;
            last_early <= 1'b0;
            have_last  <= 1'b0;
        end else if (load_relock) begin
            toggles    <= '0;
            equal_run  <= '0;
            have_last  <= 1'b0;
        end else if (apply) begin
            last_early <= early_sd;
            have_last  <= 1'b1;
            if (shift_gear || raise_gear)  toggles <= '0;
            else if (changed && !tracking) toggles <= toggles + 3'd1;
            if (!have_last || changed || raise_gear) equal_run <= '0;
            else if (equal_run != 5'd31)             equal_run <= equal_run + 5'd1;
        end

    // accumulator
    // The step is the single bit 2 (5 - gear), or none above gear 5. We add or subtract it by
    // flipping the bits from the step's up to the first that stops the carry or borrow, and
    // saturate when none does. span marks the bits from the step's up, and is loaded with the
    // gear so that no decode delays it. The prefix AND runs in log depth with each level kept,
    // because synthesis made ripple chains of both this and acc + step, 0.3 to 0.44 ns too slow
    // for clk_sd at the slow corner. Both directions are built and early_sd only picks one at the
    // end, because as the first gate of the prefix it left the routed logic a few ps of slack.
    logic [16:0] span;
    (* keep *) wire [5:0][16:0] carry_through;
    (* keep *) wire [5:0][16:0] borrow_through;
    logic [16:0] added;
    logic [16:0] subtracted;
    logic [16:0] stepped;

    function automatic logic [16:0] span_of(input logic [2:0] gear_value);
        for (int i = 0; i < 17; i++) span_of[i] = gear_value <= 3'd5 && i + 2 * int'(gear_value) >= 10;
    endfunction

    for (genvar i = 0; i < 17; i++) begin : through_start
        assign carry_through[0][i]  = acc[i] || !span[i];
        assign borrow_through[0][i] = !acc[i] || !span[i];
    end

    for (genvar level = 0; level < 5; level++) begin : through_levels
        for (genvar i = 0; i < 17; i++) begin : bits
            if (i >= (1 << level)) begin : pair
                assign carry_through[level + 1][i]  = carry_through[level][i] && carry_through[level][i - (1 << level)];
                assign borrow_through[level + 1][i] = borrow_through[level][i] && borrow_through[level][i - (1 << level)];
            end else begin : single
                assign carry_through[level + 1][i]  = carry_through[level][i];
                assign borrow_through[level + 1][i] = borrow_through[level][i];
            end
        end
    end

    assign added      = span[16] && carry_through[5][16] ? '1 : acc ^ (span & {carry_through[5][15:0], 1'b1});
    assign subtracted = span[16] && borrow_through[5][16] ? '0 : acc ^ (span & {borrow_through[5][15:0], 1'b1});
    assign stepped    = early_sd ? added : subtracted;

    // Preset and gear_start are loaded on clk_sd while the synchronised reset is low, which
    // includes the two edges after rst_n rises, so a stopped clk_sd during reset is fine.
    always_ff @(posedge clk_sd)
        if (!sd_rst_n) begin
            acc  <= preset;
            gear <= gear_start;
            span <= span_of(gear_start);
        end else if (load_relock) begin
            gear <= RELOCK_GEAR;
            span <= span_of(RELOCK_GEAR);
        end else if (apply) begin
            acc <= stepped;
            if (shift_gear) begin
                gear <= gear + 3'd1;
                span <= span_of(gear + 3'd1);
            end else if (raise_gear) begin
                gear <= TRACK_GEAR - 3'd1;
                span <= span_of(TRACK_GEAR - 3'd1);
            end
        end

    // sigma-delta
    // The dither bit averages one half, so the code sits half a fraction LSB above acc on
    // average. The loop takes that up like any other offset. The dither bit is the carry into a
    // Kogge-Stone sum with its levels kept, as for the accumulator, and the code's increment is
    // chosen by the sum's carry rather than added after it.
    logic [14:0] lfsr;
    logic [9:0]  residue;
    (* keep *) wire [4:0][9:0] group_generate;
    (* keep *) wire [4:0][9:0] group_propagate;
    (* keep *) wire [7:0] code_up;
    logic [10:0] carries;
    logic [10:0] sum;
    logic [7:0]  code;

    assign group_generate[0]  = residue & acc[9:0];
    assign group_propagate[0] = residue ^ acc[9:0];

    for (genvar level = 0; level < 4; level++) begin : carry_levels
        for (genvar i = 0; i < 10; i++) begin : bits
            if (i >= (1 << level)) begin : pair
                assign group_generate[level + 1][i] = group_generate[level][i]
                    || (group_propagate[level][i] && group_generate[level][i - (1 << level)]);
                assign group_propagate[level + 1][i] = group_propagate[level][i]
                    && group_propagate[level][i - (1 << level)];
            end else begin : single
                assign group_generate[level + 1][i]  = group_generate[level][i];
                assign group_propagate[level + 1][i] = group_propagate[level][i];
            end
        end
    end

    assign carries = {group_generate[4] | (group_propagate[4] & {10{lfsr[0]}}), lfsr[0]};
    assign sum     = {carries[10], residue ^ acc[9:0] ^ carries[9:0]};

    assign code_up = {1'b0, acc[16:10]} + 8'd1;

    always_ff @(posedge clk_sd or negedge sd_rst_n)
        if (!sd_rst_n) begin
            lfsr    <= DITHER_SEED;
            residue <= '0;
        end else begin
            lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            residue <= sum[9:0];
        end

    // code and thermometer
    // These registers have no reset, so fine shows the preset code during reset once clk_sd runs.
    always_ff @(posedge clk_sd) begin
        code <= sum[10] ? code_up : {1'b0, acc[16:10]};
        for (int i = 0; i < 128; i++) fine[i] <= 8'(i) < code;
    end

endmodule
